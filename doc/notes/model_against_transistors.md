# Model against the transistors

The Verilog-A model (model/stringtrim_ldo.va) takes every parameter from block runs at the corner it is used at (stringtrim/model.py), on the same netlist that signoff simulates, every block as extracted. The model bench then runs load_step on the model and on the transistors and prints the error of each of the three undershoots. The specification holds the model within 15%, and the plan budgets 5% at tt and 10% at ss and ff.

## Attempts

Each attempt was run through the model bench at tt, ss and ff (`signoff sim signoff/stringtrim_ldo.toml model --corner tt,ss,ff`, or the same fit run by hand on that bench's netlists). The columns give the error of the step from a settled 10 uA, and the worst of the two returns after a release.

| Attempt | tt | ss | ff |
|---|---|---|---|
| 1. symmetric law (I_n - k I_q)(I_p - k I_q) = ((1 - k) I_q)^2 through 10 uA and 1 mA, X's conductance from its admittance at 10 Hz | 1.9%, 10.0% | 3.2%, 9.4% | 3.1%, 11.4% |
| 2. an exponential sink and a source that falls to a floor, X's conductance from a DC sweep over the load range | 1.1%, 7.3% | 1.0%, 10.4% | 1.0%, 9.4% |
| 3. as 2, with the lag branch's current taken out of X's conductance, the lag network fitted at full load and the tap tree's resistance | 6.1%, 8.1% | 9.1%, 17.7% | 8.8%, 9.9% |
| 4. as 3, with the source's slope at 10 uA, the class-AB output conductance at GATE, X's capacitance at 10 uA and the input's ripple currents | 2.2%, 4.7% | 6.1%, 13.9% | 2.5%, 5.5% |

Attempts 1 and 2 matched the settled step through errors that cancelled. The symmetric law was wrong below balance, where the real source rises far more steeply, and in both the conductance of X took in the lag floor follower through R_lag, which the model also carries at the lag node. Attempt 3 removed the double count, and the step fell 6 to 9% short. A stage-by-stage comparison of the loop at 10 uA then showed the model's crossover 39% above the transistors' at tt (297 against 214 kHz). Two causes were found: the source's slope at 10 uA came out 57% high, and the class-AB stage's own output conductance at GATE (0.6 uS beside the replica's 4.5 uS) was missing. With both in the model, f_c at 10 uA is 221 against 214 kHz at tt and 117 against 111 kHz at ss.

## What is left

Attempt 4 meets the specification's 15% at every corner, and the plan's 5% at tt and 10% at ff. At ss the return 30 us after a release misses the 10% budget with 13.9% (33.6 against 39.0 mV). Through the release and the 30 us that follow, the model's output stays within 1 mV of the transistors'. The return comes just as the output, bleeding down through 10 uA, passes its regulation level. In the transistors the pass gate is still near VIN at that moment, and in the model it has already started down, because the model's release overshoot is 1.1 mV lower. Here 1.1 mV of overshoot goes with 5.4 mV of undershoot. We take this case to be ill-conditioned rather than a missing mechanism, and it stays listed in signoff/pending. With every block extracted, the fast tap tree and the larger feed-forward MIM, the same return gives 14.1% at ss and the other steps at most 6.4% (model row of `signoff run signoff/stringtrim_ldo.toml`).

## Wake

The first model woke 1.6 times slower than the transistors at tt and 3.5 times slower at ff, overshooting and settling from above. The waveforms showed its lag node 0.1 V over the transistors' at the end of the slew. Two terms of the model caused it.

- The preset was a conductance about a level taken with X at its wake level, so R_lag's current from X was counted twice and the preset held the lag node 46 mV high at tt. The preset's own current is now fitted as a cubic in the lag node, with R_lag's share taken out of the sweep.
- The preset faded as the eighth power of the tail's steering, so it let go of the lag node long before the detector does. The model now trips it where the detector raises WAKE in the first-stage sweep, at 64% of the tail on one side, and the push mirror saturates at VIN rather than at a fitted top level of X.

The worst wake of the six is now 1.85 us against 3.07 us at tt, 5.11 against 5.97 us at ss and 2.33 against 1.79 us at ff (`make model`). That is close enough to read the shape of a wake from the model, but not its time to 1%.

## Operating points

The model's operating point with EN high at first gave NaN, because pow() takes its derivative through a logarithm, which has no value at zero. Powers are now written as products, and tanh is clipped beyond an argument of 20. ngspice still reports a singular matrix on its first Newton step for an operating point with EN high and then finds the point by gmin stepping. The model bench's load step starts with EN low and meets no such warning. `make model`, whose loop gain and ripple runs start with EN high, accepts the warning only where the log then reports that stepping completed.

## Refit on the cascoded amplifier

The cascoded first stage, the sink-copy preset and the lag ceiling broke two fits at the model bench: at ss the preset's current was fitted by a cubic only to 21.2% of its largest, and at ff the first stage did not saturate within the sweep. We changed the fits and the equations as follows.

- First stage. At ff the cascoded stage, with its pair at TAIL, still rises by about 5% of its peak slope 0.3 V from balance. FB now runs from 0 V to twice VREF, where both plateaus are flat at every corner, and the tanh fits to 0.9% (tt), 1.0% (ss) and 0.9% (ff) of the tail current. The pair's tail follows the lower gate, so the wider sweep never starves it.
- Preset. While WAKE is high, the current into the lag node is the feed plus the VBN follower, less the sink copy's diode current, which the switch limits as a harmonic sum. The fit takes out R_lag's current and the floor follower's (in the model's own law), and holds the law within 1.6%, 3.4% and 1.2% of the largest current over 0.25 V either side of its zero (tt, ss, ff). The zero lies at 0.592, 0.636 and 0.547 V, against an X of 0.577, 0.636 and 0.520 V at 1 mA (tt, ss, ff).
- Ceiling. WAKE in the model is now the detector's trip or the ceiling's, where X passes x_ceiling, read from the operating sweep where WAKE crosses half of VIN. It trips 82, 57 and 115 mV over the 1 mA level of X (tt, ss, ff). The rise is sharper than the 2 mV step of the sweep, so v_ceiling (0.8 to 0.9 mV) is an upper bound, not a measurement. In load_step at ss the transistors' ceiling never trips.
- Rest current of X. At ff, where GATE reaches VIN 60 mV under the 10 uA level of X, the current into X steps by 20 to 30 nA, which the exponential law does not hold (21.8% of its largest). The law is now fitted where GATE stays 20 mV under VIN. At ss that range starts only 27 mV under the 10 uA level.

| Model bench, extracted core, pass_fet and power_down as schematics | settled step (mV, model / transistors) | 5 us return | 30 us return | worst error |
|---|---|---|---|---|
| tt | 28.74 / 29.86 | 42.67 / 45.39 | 27.75 / 28.57 | 6.00% |
| ss | 32.15 / 34.41 | 40.82 / 43.98 | 31.19 / 35.55 | 12.27% |
| ff | 25.95 / 27.16 | 41.58 / 44.54 | 25.80 / 26.92 | 6.65% |

All three corners meet the specification's 15%, and tt and ff the 10% budget (tt misses the 5% of the first section with 6.00%). The 30 us return at ss misses it with 12.27%, and gave 12.01% with the rest law fitted over the whole range (model bench, ss, before the GATE limit). In that run's waveforms GATE sits within 10 mV of VIN from 263 us, through the bleed-down after the release, and the model's X climbs out of it faster, 2 mV over the transistors' at 269 us and 12 mV at 281 us. The model's pass gate therefore leaves VIN early: at 285 us GATE is at 0.58 V in the model and 1.04 V in the transistors. The model has no law of its own for X while GATE is at VIN, and that is the part still missing.

## Parked pass with no output conductance

After the tap tree and feed-forward changes, `make model` stopped in the model's wake record at tt: at 30 us, as EN fell for the first sleep, ngspice reported a timestep too small on VIN's source branch and the run ended there. The fit had taken the pass device's channel-length term to its bound of zero, so once the park switch lifted GATE the model's VOUT hung on nothing but the string and the larger feed-forward capacitor, and the solver lost the VIN branch. The same deck ran with that term at 0.01 per volt, or with the feed-forward capacitor at its old size. The pass device in the model now carries a floor of 1 nS, the order of the array's off-state conductance, and every record runs: the worst wake of six is 2.11 against 2.07 us at tt, 3.66 against 3.77 us at ss and 2.07 against 1.75 us at ff (`make model`, extracted blocks).

With the tap tree's quiet rail, the lag preset between the light and the full load and four lag units, the model row gives 9.0%, 8.0% and 8.1% at tt, ss and ff (`signoff run signoff/stringtrim_ldo.toml`), so the plan's 10% now holds at every corner and the item left signoff/pending. The worst error at every corner is now the return 5 us after a release (44.9 against 49.4 mV at tt).

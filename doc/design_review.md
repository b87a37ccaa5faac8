# Design review

The plan was reviewed before any circuit existed, and later cases were added from a second reading of the plan and the specification. Each finding below names its failing case, its severity, the fix, and the bench, row or review case that covers it, with the figure that it gave. Review cases run with `make review` (configuration review/review.toml, outside CI); rows run in `signoff run signoff/stringtrim_ldo.toml`. Every figure here is from the schematic with estimated wire loads.

| Finding | Failing case | Severity | Fix | Covered by | Result |
|---|---|---|---|---|---|
| R1 | The class-AB sink runs at I_load/N, so gm2 and the crossover rise with load and the margin at 1 mA falls | high | N = 40, idle near 5 uA, every pole budgeted at both loads | row phase_margin at every corner; review cases classab (tt) and loop_gain at no load and 100 uA (tt) | Sink 5.02, 5.22, 6.93 and 31.0 uA, source 4.99, 4.93, 4.09 and 2.96 uA at no load, 10 uA, 100 uA and 1 mA. f_c 123, 280, 303 and 900 kHz with 65, 70, 77 and 74 degrees at no load, 10 uA, 100 uA and 1 mA. The worst row figure is 66.7 degrees (ff, 10 uA) |
| R2 | The pole budget could not give 45 degrees at ff 85 C with res low, and G_mid moves with the resistor corner | high | Margin budgeted as a sum over every pole at its worst corner; compensated FB divider | row phase_margin at ff and ss; review cases poles (ss, ff) | Gate pole 3.67 MHz at ss and 2.89 MHz at ff against f_c of 146 and 362 kHz. The FB divider stays within 0.56 dB of its DC ratio up to 10 MHz |
| R3 | With a plain mirror, the first stage can't drive the sink when FB starts at 0 V | high | Symmetrical first stage, output reaching within two Vdsat of VIN | row wakeup at every corner; review case fb_sweep (tt, ff) | Sink 180 uA at tt and 146 uA at ff with FB at 0 V and VOUT held at 0 V, against the 125 uA budget |
| R4 | The lag capacitor winds up during the wake slew and unwinds slowly | high | A saturation detector holds the lag node near its idle level whenever an input device starves | row wakeup at every corner; review case wake_light (tt, ss) | Wake at 1 mA settles in 2.1, 3.9 and 2.6 us at tt, ss and ff. At 10 uA the wake overshoots 19 mV (tt) and 22 mV (ss) and is back within 1% after 9.4 and 14.7 us, because only the 11 uA load and string discharge the output |
| R5 | The reference start-up branch conducts in power-down | medium | Start-up kicked by a capacitor from the EN buffer, branch in series with an EN switch, sense node held low while EN is low | row powerdown_current (ff); row reference_startup at every corner; review case startup_branch (tt, ss, ff) | Branch current 2 pA with EN low and 3.4 pA after start at ff, 85 C. Power-down current 15.8 nA at ff |
| R6 | A model with one G_mid can't match the transistors' undershoot | medium | The model carries the class-AB translinear law | row model_agreement | Open: the model is not built yet |
| C1 | A load step 5 to 50 us after a release finds the lag node wound down and undershoots about 140 mV | high | An always-on follower floors the lag node about 0.17 V below idle; load_step adds returns 5 us and 30 us after a release and reports each undershoot | row undershoot at every corner | Worst undershoot 44.7 mV at tt, 63.1 mV at ss and 40.7 mV at ff, all from the return 30 us after a release (without the floor it was 263 mV at tt) |

## Range crossings

Each block's shortest bench ran once at the crossings that the specification's ranges allow, as review corners of review/review.toml.

| Crossing | Wake at 1 mA | Phase margin at 10 uA |
|---|---|---|
| ff, 85 C, 1.5 V in, res low | 3.58 us | 70.4 degrees (f_c 256 kHz) |
| ss, -20 C, 1.5 V in, res low | 3.73 us | 70.9 degrees (f_c 187 kHz) |
| ff, 85 C, 1.9 V in, res high | 2.92 us | 69.0 degrees (f_c 305 kHz) |

No block stopped working or missed a row at a crossing.

## Open points

- The crossover at 10 uA is 146 kHz at ss against a budget of 0.26 MHz, because the reference current falls 28% at ss, -20 C with res high. Every row still holds there.
- The pass-to-replica ratio is 29 to 43 rather than 40 (see the note on the pass ratio).
- The reference starts from a capacitive kick on the enable edge or the supply ramp. Should the core stop while both stay high, nothing restarts it until EN toggles.

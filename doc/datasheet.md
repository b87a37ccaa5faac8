# stringtrim_ldo datasheet

stringtrim_ldo regulates 1.2 V from a 1.5 to 1.9 V input for loads of 10 uA to 1 mA, with a 10 nF output capacitor of 50 mOhm ESR. A 4-bit tap code trims the output once at test, and the enable pin parks the pass gate at the input. The core (error_amp, beta_ref and trim_string) is drawn, and unless a figure says otherwise it comes from that core as extracted (capacitance only), with pass_fet and power_down as schematics and the wire loads between blocks, in the run named beside it.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.5 to 1.9 V | input from the boost converter, 30 mV p-p ripple at 10 kHz |
| VOUT | output | 1.2 V | regulated rail, 10 uA to 1 mA, 10 nF external with 50 mOhm ESR |
| VSS | ground | 0 V | |
| VREF | input | 0.6 V | reference from the always-on bandgap, drives a gate only |
| EN | input | CMOS on VIN | high regulates, low parks the pass gate at VIN |
| TRIM0 to TRIM3 | input | CMOS on VIN | binary tap code, TRIM3 the most significant, static after test |

Code k sets the output error to -3.0% + 0.4% k, so code 0 is the lowest output, code 15 the highest and code 8 (+0.2%) the untrimmed default.

## Operation

- The first stage is a pfet_01v8_lvt pair at 1 uA a side with three mirrors, so its output X swings within two Vdsat of either rail whatever FB is. A 375 kOhm and 10.9 pF lag network from X to VSS sets the mid-band gain.
- The mirror outputs whose drains would follow VIN (xturn, xpush and the NMOS reference feed) are cascoded, and the PMOS mirror diode carries a matched cascode, so the first stage refers 0.3 to 0.5 mV of offset to its input per volt of VIN. The input pair sits in its own n-well tied to TAIL, which keeps the input ripple off the pair's gates.
- X drives a Monticelli floating class-AB stage idling at 4 uA. Its sink current flows through the diode-connected replica in pass_fet, and the 40 pass units carry about 36 times that current (the ratio falls with VIN - VOUT, as the design note on the pass ratio explains).
- A cascode gated by VBN limits the sink at wake to 240 uA at tt and 137 uA at ss, so the output ramps at 5 to 9 mA.
- A saturation detector raises WAKE when either input device starves, and a small copy of the sink on X raises it too once X asks for three to seven times the full-load sink current, as in a dropout. While WAKE is high, a tenth-size copy of the sink fed a tenth of its full-load current holds the lag node at its 1 mA level, so the lag capacitor neither winds up at wake or in a dropout nor unwinds slowly after it.
- A transmission gate in series with the lag resistor opens while EN is low, so the lag capacitor keeps its charge through a short sleep and the next wake starts from the operating level.
- The beta-multiplier reference (0.49 uA at tt) has a cascode on each mirror and on its output, so its current moves about 2%/V with VIN. A start-up latch, set while EN is low and by a rising VIN while the core is off, injects until copies of the core current clear it. It starts the core on any EN edge or VIN ramp, and no branch of it conducts in power-down or once the core runs.

| Operating point at tt, 1.8 V (review case classab, schematic) | No load | 10 uA | 100 uA | 1 mA |
|---|---|---|---|---|
| Class-AB sink (uA) | 3.66 | 3.93 | 6.04 | 30.8 |
| Class-AB source (uA) | 3.64 | 3.63 | 3.21 | 2.73 |
| Amplifier output X (V) | 0.480 | 0.483 | 0.502 | 0.577 |
| VOUT at code 8 (V) | 1.2058 | 1.2056 | 1.2046 | 1.2022 |

## Electrical characteristics

Typical is the tt corner (1.8 V, 27 C). Minimum and maximum cover the tt, ss and ff corners of `signoff run signoff/stringtrim_ldo.toml` and, where a row says so, the 30 fixed-seed mismatch samples of `make mismatch` at each corner. Every figure comes from the extracted core.

| Parameter | Condition | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Output at code 8 | 10 uA and 1 mA, 30 mV ripple on VIN | 1.203 | 1.207 to 1.210 | 1.211 | V | signoff, system |
| Output after trim | 1.5 to 1.9 V, 10 uA and 1 mA, corner temperature | 1.191 | 1.194 to 1.204 | 1.204 | V | signoff, trim, 30 samples a corner |
| Output before trim | code 8, 27 C, 1.8 V, 100 uA | 1.185 | 1.187 to 1.232 | 1.232 | V | signoff, trim, 30 samples a corner |
| Line regulation | 1.5 to 1.9 V, 10 us edges, at 1 mA and at 10 uA | | 3.1, 2.6 | | mV | make plots, line_step, tt only |
| Wake-up to 1% at 1 mA | worst of six wakes, from power-down and after sleeps of 1 to 10 us | 0.46 | 3.07 | 12.9 (ss, missed) | us | signoff and make mismatch, wakeup |
| Undershoot, 10 uA to 1 mA | worst of three steps | 20.4 | 40.9 | 63.4 (ss) | mV | signoff and make mismatch, load_step |
| Release overshoot, 1 mA to 10 uA | first release | | 24.2 | | mV | make plots, release, tt only |
| Release recovery to 1% | first release, 300 us at 10 uA after it | | 9.3 | | us | make plots, release, tt only |
| Crossover at 10 uA | | 84 | 214 | 381 | kHz | signoff and make mismatch, loop_gain |
| Crossover at 1 mA | | 885 | 1111 | 1259 | kHz | signoff and make mismatch, loop_gain |
| Phase margin at 10 uA and 1 mA | | 55.6 (ss, 1 mA) | 69.5, 62.6 | 75.1 (ss, 10 uA) | degrees | signoff and make mismatch, loop_gain |
| Ripple rejection | 10 kHz, 1.5 V, 1 mA | 30.3 (ss, missed) | 40.9 | 42.8 | dB | signoff and make mismatch, psrr |
| Quiescent current | no load | 6.9 (ss) | 12.4 | 19.7 (ff) | uA | signoff (tt) and make mismatch, iq |
| Power-down current | EN low | 0.24 (ss) | 0.40 | 16.1 (ff, 85 C) | nA | signoff (ff) and `signoff sim` at tt and ss, ipd |
| Reference start | after EN, and after a 100 us VIN ramp | 0.30 | 0.33 | 0.39 | us | signoff, startup |
| Model against transistors, undershoot | worst of three steps | 4.7 (tt) | | 13.9 (ss) | % | signoff, model |

The specification sets the quiescent current at tt only (12.4 uA against 30, stretch 15) and the power-down current at ff only (16.1 nA against 200). The other corners of those two rows come from `signoff sim` of the iq and ipd benches.

Under mismatch two rows miss at ss. 6 of the 180 wakes at ss took longer than 10 us, the worst 12.9 us, and 4 of the 30 samples rejected the ripple by less than 36 dB, the worst 30.3 dB. The samples that miss are largely the same for both rows. Both stay open in signoff/pending, and the design note on the lag capacitor records what was tried. The wake row's stretch of 4 us at ss is missed at the corner too (5.97 us): the slew ends 1.4% under the final output and the rest settles with the lag time constant (see the design note on divider compensation).

The spread before trim has a sigma of about 10 mV at the output (9.6 to 10.3 mV over the corners). Most of it is the offset of the input pair, whose pfet_01v8_lvt devices have a threshold mismatch coefficient of 10.9 mV um. The trim leaves at most 0.76% of error over supply, load and temperature, against the 1.5% of the specification.

## Load step and release

The load_step bench steps 10 uA to 1 mA from a settled 10 uA, and again 5 us and 30 us after a release. The step 5 us after a release is the worst at every corner, because the output is still bleeding its release overshoot down through 10 uA when the load returns.

After a release to 10 uA the output overshoots by 24.2 mV at tt. Only the 10 uA load and the string's 1 uA discharge the 10 nF, so the output falls at about 1.1 mV/us, dips to 1.2045 V at 26 us and settles at 1.2103 V. It stays within 1% of that level from 9.3 us after the release, and within 10 mV from 11.2 us. These figures come from `make plots`, which runs a copy of load_step held at 10 uA for 300 us after its first release, at tt on the extracted core.

![Release](plots/release.png)

## Line step

The input steps between 1.5 and 1.9 V with 10 us edges, at 1 mA and then at 10 uA (`make plots`, benches/line_step.sp, tt, extracted core). The settled output moves by 3.1 mV at 1 mA and 2.6 mV at 10 uA over the 0.4 V step, about 0.26% and 0.22% of 1.2 V. Each edge first moves the output the wrong way by 1.0 to 1.8 mV before the loop follows, and the largest excursion from the level before an edge is 3.7 mV.

![Line step](plots/line_step.png)

## Trim

The trim program measures the output at code 8, 27 C and 1.8 V in, picks the code from the designed tap table and applies it. Each of the 30 fixed-seed samples at each corner is trimmed at 27 C and then measured at the corner's temperature over 1.5 to 1.9 V and 10 uA to 1 mA (`signoff sim signoff/stringtrim_ldo.toml trim --corner tt,ss,ff --samples 30`, drawn by `make plots`, extracted core).

![Trimmed and untrimmed output](plots/trim_spread.png)

## Model

The Verilog-A model (model/stringtrim_ldo.va, compiled by OpenVAF) carries the loop as the plan writes it: the first stage's transconductance and tail current with its offset, X's own conductance and capacitance, the lag network with its floor and the preset that the saturation detector trips, the class-AB sink and source tied to the idle current at balance with the sink limited at wake, the class-AB output conductance at GATE, the gate node with its 1/N replica, an EKV pass device, the string with its tap table and tap tree, the reference start, the park switch and the currents that the input's ripple drives into X and GATE. Its parameters come from block runs on the same netlist that signoff simulates, at the corner where the model is used (stringtrim/model.py). The model bench fits them at each corner and runs load_step on the model and on the transistors, and `make model` adds the wake, the loop gain, a ripple sweep and a duty cycle.

| Corner | Undershoot, model (mV) | Undershoot, transistors (mV) | Worst error (%) | Worst wake, model (us) | Worst wake, transistors (us) | Margin at 10 uA, model and transistors (degrees) | Margin at 1 mA, model and transistors (degrees) |
|---|---|---|---|---|---|---|---|
| tt | 26.7, 39.0, 26.4 | 27.3, 40.9, 26.8 | 4.7 | 1.85 | 3.07 | 72.5, 69.4 | 63.7, 62.6 |
| ss | 33.5, 42.2, 33.6 | 35.6, 45.1, 39.0 | 13.9 | 5.11 | 5.97 | 76.2, 73.8 | 61.2, 61.0 |
| ff | 23.0, 35.7, 22.9 | 23.6, 37.8, 23.5 | 5.5 | 2.33 | 1.79 | 69.0, 65.6 | 65.1, 63.3 |

The undershoots are those of the three steps of load_step, from the model bench. The wake and the margins come from `make model`, which runs the transistors' wakeup and loop_gain benches through `signoff sim` on the extracted core beside the model. The model meets the specification's 15% at every corner. It misses the plan's 10% at ss on the step 30 us after a release, which the design note on the model explains, and that budget stays in signoff/pending. The phase margins agree within 4 degrees. The wake, a large-signal sequence of the reference start, the detector, the preset and the sink limit, agrees only roughly: the worst of six wakes is 40% short of the transistors' at tt, 14% short at ss and 30% long at ff. We read the shape of a wake from the model, not its time to 1%.

The model carries two records that are too long for CI. Both are plots from the model alone, at the parameters fitted at each corner.

- Ripple rejection from 100 Hz to 1 MHz at 1.5 V in and 1 mA. At tt the same sweep on the extracted core agrees within 1.2 dB up to 30 kHz. Above that the transistors' rejection falls to 31.5 dB at 100 kHz and 22.6 dB at 1 MHz, while the model's stays near 38 dB, because the model's ripple currents are fitted at 10 kHz and the paths that couple the input into X and GATE at higher frequencies are not in it. The model's curve stands for the transistors only below about 30 kHz.
- A duty cycle of 1 ms at tt: EN high for 100 us in every 250 us, with 1 mA drawn while awake. The input current shows the wake ramp, the 1 mA load and the idle, and the output between wakes falls slowly through the string and the 10 nF. The first wake from a long power-down settles in 1.9 us and each later wake, from an output that fell only 15 mV during the 150 us sleep, in 0.3 us (model, tt).

![Ripple rejection, model](plots/model_ripple.png)

![Duty cycle, model](plots/model_duty_cycle.png)

## Layout

The three core cells are drawn by short gdstk scripts in layout/ from the kit's own Magic device generators (`make gds`), and each passes DRC, LVS and its own row in its configuration of kind analog.

| Cell | Size (um) | Area (um2) | Matching | Own row (worst, extracted) |
|---|---|---|---|---|
| error_amp | 137 by 121 | 16810 | input pair in two rows, ABBA over BAAB with a VIN dummy at each end | wake sink at least 125 uA: 137.3 uA at ss |
| beta_ref | 66 by 25 | 1682 | the K = 4 units around xn1, interdigitated mirror | bias current 0.32 to 0.74 uA: 0.359 uA at ss |
| trim_string | 68 by 95 | 6495 | R_top and R_bot units alternating, a dummy at each end | tap error within 0.1%: 0.018% at ff |

The lag capacitor, six 30 um MIM units with LAG on the top plate, takes almost half of error_amp. pass_fet and power_down stay schematic in this release.

![Drawn core](plots/layout.png)

## Plots

Drawn by `make plots` (stringtrim/plots.py) from the wakeup, load_step and loop_gain benches at tt on the extracted core, and by layout/picture.py from the GDS. The wake plot shows the first wake from a long power-down and the re-wake after a 1 us sleep.

![Wake-up](plots/wakeup.png)

![Load steps](plots/load_step.png)

![Loop gain](plots/loop_gain.png)

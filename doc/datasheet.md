# stringtrim_ldo datasheet

stringtrim_ldo regulates 1.2 V from a 1.5 to 1.9 V input for loads of 10 uA to 1 mA, with a 10 nF output capacitor of 50 mOhm ESR. A 4-bit tap code trims the output once at test, and the enable pin parks the pass gate at the input. The whole macro is drawn (see the section on layout). Unless a figure says otherwise it comes from the extracted blocks, each of the five drawn and extracted (capacitance only) and wired by the top netlist, in the run named beside it. The phase margin on the extracted macro, with the wiring between blocks, comes from the macro's own configuration.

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

- The first stage is a pfet_01v8_lvt pair at 1 uA a side with three mirrors, so its output X swings within two Vdsat of either rail whatever FB is. A 375 kOhm and 7.3 pF lag network from X to VSS sets the mid-band gain.
- The mirror outputs whose drains would follow VIN (xturn, xpush and the NMOS reference feed) are cascoded, and the PMOS mirror diode carries a matched cascode, so the first stage refers 0.3 to 0.5 mV of offset to its input per volt of VIN. The input pair sits in its own n-well tied to TAIL, which keeps the input ripple off the pair's gates.
- X drives a Monticelli floating class-AB stage idling at 4 uA. Its sink current flows through the diode-connected replica in pass_fet, and the 40 pass units carry about 36 times that current (the ratio falls with VIN - VOUT, as the design note on the pass ratio explains).
- A cascode gated by VBN limits the sink at wake to 240 uA at tt and 137 uA at ss, so the output ramps at 5 to 9 mA.
- A saturation detector raises WAKE when either input device starves, and a small copy of the sink on X raises it too once X asks for three to seven times the full-load sink current, as in a dropout. While WAKE is high, a copy of the sink at W/3.3 fed 4 uA holds the lag node at the level of a 13 uA sink, between the idle and the 1 mA sink, so the lag capacitor neither winds up at wake or in a dropout nor leaves a light load's wake far from its level. A wake at 1 mA from a long power-down then settles the last few mV from below, while a re-wake after a short sleep overshoots first. The copy joins the lag node through a transmission gate of lvt devices, which still conducts in a sag to 1.2 V in at ss, -20 C.
- A transmission gate in series with the lag resistor opens while EN is low, so the lag capacitor keeps its charge through a short sleep and the next wake starts from the operating level.
- The beta-multiplier reference (0.49 uA at tt) has a cascode on each mirror and on its output, so its current moves about 2%/V with VIN. A start-up latch, set while EN is low and by a rising VIN while the core is off, injects until copies of the core current clear it. It starts the core on any EN edge or VIN ramp, and no branch of it conducts in power-down or once the core runs.
- The string's tap tree is nfet_01v8_lvt switches alone, four times the minimum width, so FB reaches its tap within about 0.5 us after a fast move (the tree measures at most 32.8 kOhm over every code and 8 draws at ss). Each TRIM pin drives two inverters that run from a quiet rail, fed from VIN through 850 kOhm and held by 1.19 pF, so the switches' gates carry little of the input ripple into FB. The feed-forward MIM across R_top is sized so that FB's fast ratio is about 0.57 against the string's 0.5, which lets the loop let go just before a fast return reaches its level.

| Operating point at tt, 1.8 V (review case classab, schematic) | No load | 10 uA | 100 uA | 1 mA |
|---|---|---|---|---|
| Class-AB sink (uA) | 3.66 | 3.93 | 6.04 | 30.8 |
| Class-AB source (uA) | 3.64 | 3.63 | 3.21 | 2.73 |
| Amplifier output X (V) | 0.480 | 0.483 | 0.502 | 0.577 |
| VOUT at code 8 (V) | 1.2058 | 1.2056 | 1.2046 | 1.2022 |

## Electrical characteristics

Typical is the tt corner (1.8 V, 27 C). Minimum and maximum cover the tt, ss and ff corners of `signoff run signoff/stringtrim_ldo.toml` and, where a row says so, the 30 fixed-seed mismatch samples of `make mismatch` at each corner. Every figure comes from the extracted blocks, except the phase margin of the extracted macro.

| Parameter | Condition | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Output at code 8 | 10 uA and 1 mA, 30 mV ripple on VIN | 1.201 | 1.202 to 1.206 | 1.206 | V | signoff, system |
| Output after trim | 1.5 to 1.9 V, 10 uA and 1 mA, corner temperature | 1.193 | 1.195 to 1.203 | 1.204 | V | signoff, trim, 30 samples a corner |
| Output before trim | code 8, 27 C, 1.8 V, 100 uA | 1.184 | 1.184 to 1.222 | 1.223 | V | signoff, trim, 30 samples a corner |
| Line regulation | 1.5 to 1.9 V, 10 us edges, at 1 mA and at 10 uA | | 0.22, 0.05 | | mV | make plots, line_step, tt only |
| Wake-up to 1% at 1 mA | worst of six wakes, from power-down and after sleeps of 1 to 10 us, codes 0, 8 and 15 | 0.32 | 3.71 | 7.23 (ss, code 15) | us | signoff and make mismatch, wakeup |
| Lag error where WAKE falls | every wake at 1 mA | -55.3 (ss) | -41.9 to -35.2 | -15.3 (ff) | mV | signoff and make mismatch, wakeup |
| Undershoot, 10 uA to 1 mA | worst of three steps, codes 0, 8 and 15 at the corners | 22.3 | 49.4 | 60.1 (tt) | mV | signoff and make mismatch, load_step |
| Release overshoot, 1 mA to 10 uA | first release | | 24.3 | | mV | make plots, release, tt only |
| Release recovery to 1% | first release, 300 us at 10 uA after it | | 9.4 | | us | make plots, release, tt only |
| Crossover at 10 uA | | 80 | 201 | 338 | kHz | signoff and make mismatch, loop_gain |
| Crossover at 1 mA | | 975 | 1122 | 1282 | kHz | signoff and make mismatch, loop_gain |
| Phase margin at 10 uA and 1 mA | | 52.6 (ss, 1 mA) | 67.1, 60.0 | 70.3 (ss, 10 uA) | degrees | signoff and make mismatch, loop_gain |
| Phase margin of the extracted macro | 10 uA and 1 mA, FB opened at the pair's gates | 56.6 (ss, 1 mA) | 66.6, 59.7 | 67.6 (ss, 10 uA) | degrees | signoff/stringtrim_macro.toml, macro_loop |
| GATE to FB capacitance | extracted macro | | 0.171 | | fF | signoff/stringtrim_macro.toml, macro_loop |
| Ripple rejection | 10 kHz, 1.5 V, 1 mA | 50.7 (ss) | 60.5 | 65.2 | dB | signoff and make mismatch, psrr |
| Ripple rejection | 1 MHz, 1.5 V, 1 mA | 32.8 (ss) | 37.1 | 38.5 | dB | signoff and make mismatch, psrr |
| Overshoot after an input sag to 1.2 V | 1 mA and 10 uA, return at 60 mV/us, ripple on | 0.06 | 0.44, 5.1 | 23.7 (ff) | mV | signoff, sag |
| Power-on overshoot | 1 ms VIN ramp, EN tied to VIN, 1 mA | 0.05 | 0.64 | 2.00 (ff) | mV | signoff, sag |
| Overshoot of a light-load wake | from a long power-down, no load, 10 uA and 100 uA, every corner, -20 and 85 C | 4.0 (ff, -20 C, 100 uA) | 8.9, 8.4, 4.9 | 10.4 (ss, 85 C, no load) | mV | make review, wake_light |
| Light-load wake to 1% | as above | 1.6 (ff, -20 C) | 2.1 | 3.6 (ss, 100 uA) | us | make review, wake_light |
| Quiescent current | no load | 8.2 (ss) | 13.05 | 20.3 (ff) | uA | signoff iq (tt) and make mismatch, iq |
| Power-down current | EN low | | | 16.2 (ff, 85 C) | nA | signoff, ipd |
| Park time | EN low to GATE within 50 mV of VIN, regulating 1 mA before | 0.006 (ff) | 0.008 | 0.016 (ss) | us | signoff/power_down.toml, park |
| Reference start | EN edges of 10 ns, 100 us and 1 ms, VIN ramps of 100 us and 1 ms, 20 us in one draw (ss) | 0 | 0.75 | 0.90 (ss) | us | signoff and make mismatch, startup |
| Reference current | into the amplifier's bias diode | 0.319 (ss) | 0.485 | 0.722 (ff) | uA | signoff/beta_ref.toml and make mismatch, startup |
| Reference supply sensitivity | 1.5 to 1.9 V | | 2.07 | 2.21 (ff) | %/V | signoff/beta_ref.toml, bias |
| Pass-to-replica ratio | 1 mA, 1.5 V in | 31.8 (ss) | 32.4 | 33.0 (ff) | | signoff/pass_fet.toml, ratio |
| Model against transistors, undershoot | worst of three steps | 2.6 (tt) | | 9.0 (tt) | % | signoff, model |

The specification sets the quiescent current at tt only (13.05 uA against 30, stretch 15) and the power-down current at ff only (16.2 nA against 200). The other corners of the quiescent current come from the 30 samples of `make mismatch`.

`make mismatch` (extracted blocks, after the quiet rail and the new preset level, wakes at codes 0, 8 and 15) held every row in every sample except the reference start in one draw. In that draw at ss (sample 23) the VIN-ramp instance of the startup bench settles its reference at 0.319 uA, under the 0.32 uA floor of the bias window, so the bench prints its failing figure of 20 us. The reference starts, by 0.92 V in. The window holds the corners and the mismatch spread with little margin at either end, and the miss stays in signoff/pending. The worst wake keeps 28% of margin (7.23 us at ss and code 15) and the ripple rejection 15 dB at 10 kHz. The sag bench runs at the corners only. The wake row's stretch of 4 us at ss is missed at the corner (5.88 us) and in every sample, since a 1 mA wake now settles its last few mV from below (pending list). A VIN ramp has the reference running before VIN reaches 1.5 V, by 0.84 to 0.95 V in, so its start prints 0.

The spread before trim has a sigma of 9.1 to 9.4 mV at the output over the corners. Most of it is the offset of the input pair, whose pfet_01v8_lvt devices have a threshold mismatch coefficient of 10.9 mV um. The trim leaves at most 0.53% of error over supply, load and temperature, against the 1.5% of the specification.

A wake at a light load from a long power-down overshoots by at most 10.4 mV over its final level and is within 1% after at most 3.6 us, from no load to 100 uA, at every corner and at -20 and 85 C (review case wake_light, `make review`). A re-wake after a short sleep overshoots more. A 1 mA wake from a long power-down does not overshoot and settles the last few mV from below, in at most 5.9 us at ss. A 1 mA re-wake after a sleep of a few microseconds overshoots its final level before it settles, most at 1.9 V in and -20 C, and is still within 1% inside the wake row's time. The lag preset sets both wakes from a long power-down, since it holds the lag node between the light and the full load until the output arrives (see the design note on the light-load wake). The specification's 4 us stretch for the wake at ss is therefore missed, and stays in signoff/pending.

## Supply rejection

The first stage's cascoded mirrors and the stiff reference leave the loop to set the rejection up to about 30 kHz. Above that the loop gain falls, and near f_c (about 1.1 MHz at 1 mA) the loop can no longer take out what reaches FB directly. The tap tree's gates therefore run from the quiet rail and no VIN well sits beside FB, and the rejection at 1 MHz is 34.1 to 38.3 dB over the corners (signoff run, row ripple_rejection_1mhz), against 23.2 to 24.5 dB with the gates on VIN (see the design note on the tap tree's gate ripple). The plot shows the extracted blocks at each corner beside the Verilog-A model (`make model`, stringtrim/model_record.py). The lowest rejection sits between 1 and 2 MHz, just above f_c. The model agrees within 4.0 dB up to 10 kHz and reads high above it, because its ripple currents are fitted at 10 kHz.

![Ripple rejection](plots/ripple_rejection.png)

## Load step and release

The load_step bench steps 10 uA to 1 mA from a settled 10 uA, and again 5 us and 30 us after a release. The step 5 us after a release is the worst at every corner, because the output is still bleeding its release overshoot down through 10 uA when the load returns.

After a release to 10 uA the output overshoots by 24.3 mV at tt. Only the 10 uA load and the string's 1 uA discharge the 10 nF, so the output falls at about 1.1 mV/us. It stays within 1% of its settled level from 9.4 us after the release, and within 10 mV from 11.3 us. These figures come from `make plots`, which runs a copy of load_step held at 10 uA for 300 us after its first release, at tt on the extracted blocks.

![Release](plots/release.png)

## Line step

The input steps between 1.5 and 1.9 V with 10 us edges, at 1 mA and then at 10 uA (`make plots`, benches/line_step.sp, tt, extracted blocks). The settled output moves by 0.22 mV at 1 mA and 0.05 mV at 10 uA over the 0.4 V step, under 0.02% of 1.2 V, against 3.1 and 2.6 mV before the first stage was cascoded. Each edge moves the output by at most 1.3 mV before the loop follows.

![Line step](plots/line_step.png)

## Trim

The trim program measures the output at code 8, 27 C and 1.8 V in, picks the code from the designed tap table and applies it. Each of the 30 fixed-seed samples at each corner is trimmed at 27 C and then measured at the corner's temperature over 1.5 to 1.9 V and 10 uA to 1 mA (`signoff sim signoff/stringtrim_ldo.toml trim --corner tt,ss,ff --samples 30`, drawn by `make plots`, extracted blocks).

![Trimmed and untrimmed output](plots/trim_spread.png)

## Model

The Verilog-A model (model/stringtrim_ldo.va, compiled by OpenVAF) carries the loop as the plan writes it: the first stage's transconductance and tail current with its offset, X's own conductance and capacitance, the lag network with its floor and the preset that the saturation detector trips, the class-AB sink and source tied to the idle current at balance with the sink limited at wake, the class-AB output conductance at GATE, the gate node with its 1/N replica, an EKV pass device, the string with its tap table and tap tree, the reference start, the park switch and the currents that the input's ripple drives into X and GATE. Its parameters come from block runs on the same netlist that signoff simulates, at the corner where the model is used (stringtrim/model.py). The model bench fits them at each corner and runs load_step on the model and on the transistors, and `make model` adds the wake, the loop gain, a ripple sweep and a duty cycle.

| Corner | Undershoot, model (mV) | Undershoot, transistors (mV) | Worst error (%) | Worst wake, model (us) | Worst wake, transistors (us) | Margin at 10 uA, model and transistors (degrees) | Margin at 1 mA, model and transistors (degrees) |
|---|---|---|---|---|---|---|---|
| tt | 26.8, 44.9, 26.6 | 27.8, 49.4, 27.3 | 9.0 | 2.97 | 3.71 | 69.6, 67.1 | 61.9, 60.0 |
| ss | 31.9, 46.3, 30.0 | 33.7, 50.3, 32.3 | 8.0 | 5.04 | 5.88 | 70.2, 67.8 | 58.3, 56.8 |
| ff | 24.2, 43.4, 24.2 | 25.3, 47.3, 25.2 | 8.1 | 2.67 | 3.07 | 66.9, 64.3 | 64.2, 62.4 |

The undershoots are those of the three steps of load_step, from the model bench. The wake and the margins come from `make model`, which runs the transistors' wakeup and loop_gain benches through `signoff sim` on the extracted blocks beside the model. The model meets the specification's 15% and the plan's 10% at every corner (9.0% at worst, tt). The phase margins agree within 2.6 degrees. The wake, a large-signal sequence of the reference start, the detector, the ceiling, the preset and the sink limit, comes out 13 to 20% short at every corner since the preset moved between the light and the full load. We have not yet traced which part of the sequence the model shortens. We still read the shape of a wake from the model rather than its time to 1%.

The model carries two records that are too long for CI: the ripple rejection from 100 Hz to 10 MHz beside the extracted blocks (in the section on supply rejection), and a duty cycle of 1 ms at tt, EN high for 100 us in every 250 us with 1 mA drawn while awake. The input current shows the wake ramp, the 1 mA load and the idle, and the output between wakes falls slowly through the string and the 10 nF. The first wake from a long power-down settles in 3.00 us and each later wake in 0.52 us (model, tt).

![Duty cycle, model](plots/model_duty_cycle.png)

## Layout

The macro is 335.6 by 187.3 um (62,845 um2), drawn by layout/stringtrim_ldo.py from the five blocks that their own scripts in layout/ draw from the kit's Magic device generators (`make gds`). Magic's `lef write` gives its LEF. The macro passes DRC (the kit's KLayout deck and Magic), LVS against cells/stringtrim_ldo.spice over the five block netlists, and signoff's lef check in signoff/stringtrim_macro.toml.

- error_amp brings every signal up its met4 columns to its top edge, so the other blocks stand around that edge. A channel of met3 tracks over it carries IBIAS, ENO and ENB west to beta_ref and FB east to trim_string.
- pass_fet sits over the amplifier with its GATE end over the amplifier's GATE column, and power_down beside that end. GATE's column runs on up through the amplifier, 74 um past its old end, and then about 12 um to the two blocks, crossing the amplifier's met3 tracks. Over the amplifier it runs beside the LAG column for 22 um, which the lag capacitor holds still, and then alone.
- trim_string stands east of the amplifier, turned half a turn, with its FB line level with the FB track, so FB leaves the amplifier 25 um east of GATE and runs about 45 um to the string. GATE and FB never run side by side, and the extracted macro holds 0.171 fF between them.
- beta_ref stands west of the amplifier with its top edge level with the amplifier's, so IBIAS runs about 200 um in the channel. IBIAS is a current into the amplifier's bias diode, so its wire adds capacitance only.
- VSS and VIN run as two rings, VSS outside, each with met3 sides along the top and bottom and met4 sides up the west and east, so a signal crosses a ring on the other layer. The pass device's VIN strap runs straight out to the VIN pin, and four 2 um met4 fingers take its VOUT strap to the VOUT pins.

| Pin | Layer | Side | Place (um from the lower left corner) |
|---|---|---|---|
| VIN | met3 | west | y 153.5 to 156.9 |
| VSS | met3 | south | the ring's bottom side, y 0 to 2 |
| VOUT | met4 | north | four 2 um fingers centred at x 116.6, 138.8, 161.1 and 183.3 |
| EN | met4 | north | x 199.4 |
| VREF | met4 | north | x 214.6 |
| TRIM0 to TRIM3 | met3 | east | y 179.1, 178.3, 177.5 and 176.7 |

| Block | Size (um) | Area (um2) | Matching | Own row (worst, extracted) |
|---|---|---|---|---|
| error_amp | 169.1 by 143.4 | 24240 | input pair in two rows, ABBA over BAAB in its own well at TAIL with a TAIL dummy at each end, each mirror beside its cascode | wake sink at least 125 uA: 137.4 uA at ss |
| beta_ref | 73.6 by 72.4 | 5329 | the K = 4 units around xn1, interdigitated mirror | bias current 0.32 to 0.74 uA: 0.376 uA at ss; supply sensitivity at most 5%/V: 2.21%/V at ff |
| trim_string | 70.4 by 95.3 | 6708 | R_top and R_bot units alternating, a dummy at each end | tap error within 0.1%: 0.022% at ff; tree at most 70 kOhm at ss: 32.8 kOhm at ss |
| pass_fet | 72.8 by 7.8 | 571 | one row, the replica at the centre and a dummy at each end | pass-to-replica ratio 25 to 40 at 1 mA and 1.5 V in: 31.8 at ss, 33.0 at ff |
| power_down | 9.0 by 9.6 | 86 | | EN low to GATE within 50 mV of VIN, at most 0.5 us: 16 ns at ss |

The blocks fill 59% of the macro. The lag capacitor, four 30 um MIM units with LAG on the top plate, takes 65 by 63 um at the amplifier's west end. The figures come from `signoff run` on each block's configuration after the last change. The picture is drawn by layout/picture.py from build/layout/stringtrim_ldo.gds.

![Drawn macro](plots/layout.png)

## Plots

Drawn by `make plots` (stringtrim/plots.py) from the wakeup, load_step and loop_gain benches at tt on the extracted blocks, and by layout/picture.py from the GDS. The wake plot shows the first wake from a long power-down and the re-wake after a 1 us sleep.

![Wake-up](plots/wakeup.png)

![Load steps](plots/load_step.png)

![Loop gain](plots/loop_gain.png)

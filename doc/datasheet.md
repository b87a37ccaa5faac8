# stringtrim_ldo datasheet

stringtrim_ldo regulates 1.2 V from a 1.5 to 1.9 V input for loads of 10 uA to 1 mA, with a 10 nF output capacitor of 50 mOhm ESR. A 4-bit tap code trims the output once at test, and the enable pin parks the pass gate at the input. Every figure here is from the schematic (junction areas and estimated wire loads, no layout yet), from the run named beside it.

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

- The first stage is a pfet_01v8_lvt pair at 1 uA a side with three mirrors, so its output X swings within two Vdsat of either rail whatever FB is. A 300 kOhm and 16 pF lag network from X to VSS sets the mid-band gain.
- X drives a Monticelli floating class-AB stage idling at 5 uA. Its sink current flows through the diode-connected replica in pass_fet, and the 40 pass units carry about 36 times that current (the ratio falls with VIN - VOUT, as the design note on the pass ratio explains).
- A cascode gated by VBN limits the sink to about 180 uA at wake, so the output ramps at about 5 mA.
- A saturation detector raises WAKE when either input device starves. While it is high, the lag node is held near its idle level, so the lag capacitor neither winds up at wake nor unwinds slowly after it. An always-on follower floors the lag node 0.17 V below idle for long releases.
- The beta-multiplier reference (0.5 uA at tt) starts from a kick through a 50 fF MIM on the enable edge, and its start-up branch draws no static current.

| Operating point at tt, 1.8 V (review case classab) | No load | 10 uA | 100 uA | 1 mA |
|---|---|---|---|---|
| Class-AB sink (uA) | 5.02 | 5.22 | 6.93 | 31.0 |
| Class-AB source (uA) | 4.99 | 4.93 | 4.09 | 2.96 |
| Amplifier output X (V) | 0.494 | 0.495 | 0.508 | 0.578 |
| VOUT at code 8 (V) | 1.2108 | 1.2107 | 1.2099 | 1.2071 |

## Performance

From `signoff run signoff/stringtrim_ldo.toml` (see the README for every row at every corner).

| Figure | tt | ss | ff |
|---|---|---|---|
| Crossover at 10 uA and 1 mA (kHz) | 280, 900 | 146, 771 | 362, 913 |
| Phase margin at 10 uA and 1 mA (degrees) | 70.2, 73.6 | 74.7, 75.1 | 66.7, 73.4 |
| Wake-up to 1% at 1 mA (us) | 2.12 | 3.91 | 2.61 |
| Worst undershoot of three 10 uA to 1 mA steps (mV) | 44.7 | 63.1 | 40.7 |
| Ripple rejection at 10 kHz, 1.5 V, 1 mA (dB) | 40.4 | 38.4 | 41.2 |
| Quiescent current, no load (uA) | 13.5 | 8.9 | 18.9 |
| Power-down current (nA) | 0.39 | 0.24 | 15.8 |
| Output after trim, 30 samples (V) | 1.192 to 1.203 | 1.191 to 1.203 | 1.193 to 1.203 |
| Output before trim, 30 samples (V) | 1.182 to 1.232 | 1.180 to 1.232 | 1.183 to 1.232 |

The quiescent and power-down currents at the corners that the specification does not set come from `signoff sim` of the iq and ipd benches at those corners.

The spread before trim has a sigma of about 10.5 mV at the output. Most of it is the offset of the input pair, whose pfet_01v8_lvt devices have a threshold mismatch coefficient of 10.9 mV um. The trim leaves at most 0.76% of error over supply, load and temperature.

## Plots

Drawn by `make plots` (stringtrim/plots.py) from the wakeup, load_step and loop_gain benches at tt on the schematic.

![Wake-up](plots/wakeup.png)

![Load steps](plots/load_step.png)

![Loop gain](plots/loop_gain.png)

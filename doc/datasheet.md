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
- X drives a Monticelli floating class-AB stage idling at 4 uA. Its sink current flows through the diode-connected replica in pass_fet, and the 40 pass units carry about 36 times that current (the ratio falls with VIN - VOUT, as the design note on the pass ratio explains).
- A cascode gated by VBN limits the sink at wake to 240 uA at tt and 137 uA at ss, so the output ramps at 5 to 9 mA.
- A saturation detector raises WAKE when either input device starves. While it is high, the lag node is held near its idle level, so the lag capacitor neither winds up at wake nor unwinds slowly after it.
- A transmission gate in series with the lag resistor opens while EN is low, so the lag capacitor keeps its charge through a short sleep and the next wake starts from the operating level.
- The beta-multiplier reference (0.5 uA at tt) starts from a kick through a 50 fF MIM on the enable edge, and its start-up branch draws no static current.

| Operating point at tt, 1.8 V (review case classab, schematic) | No load | 10 uA | 100 uA | 1 mA |
|---|---|---|---|---|
| Class-AB sink (uA) | 3.87 | 4.14 | 6.26 | 31.0 |
| Class-AB source (uA) | 3.84 | 3.84 | 3.43 | 2.92 |
| Amplifier output X (V) | 0.482 | 0.485 | 0.503 | 0.578 |
| VOUT at code 8 (V) | 1.2105 | 1.2103 | 1.2093 | 1.2069 |

## Performance

From `signoff run signoff/stringtrim_ldo.toml` on the extracted core. The last column is the worst of 30 fixed-seed mismatch samples at any of the three corners, from `make mismatch` on the extracted core.

| Figure | tt | ss | ff | Worst of 30 samples |
|---|---|---|---|---|
| Crossover at 10 uA and 1 mA (kHz) | 214, 1111 | 111, 1059 | 295, 1118 | 84 to 381, 885 to 1259 |
| Phase margin at 10 uA and 1 mA (degrees) | 69.5, 62.6 | 73.8, 61.0 | 65.6, 63.3 | 59.6 (ff), 55.6 (ss) |
| Wake-up to 1% at 1 mA, worst of six wakes (us) | 3.07 | 5.97 | 1.79 | 12.9 (ss), missed |
| Worst undershoot of three 10 uA to 1 mA steps (mV) | 40.9 | 45.1 | 37.8 | 63.4 (ss) |
| Ripple rejection at 10 kHz, 1.5 V, 1 mA (dB) | 40.9 | 38.9 | 41.5 | 30.3 (ss), missed |
| Quiescent current, no load (uA) | 12.4 | 8.2 | 17.5 | 14.3 (tt) |
| Power-down current (nA) | 0.40 | 0.24 | 16.1 | |
| Reference start after enable (us) | 0.33 | 0.39 | 0.30 | |
| Output at code 8, 10 uA and 1 mA (V) | 1.207 to 1.210 | 1.203 to 1.207 | 1.207 to 1.211 | |
| Output after trim, 30 samples (V) | 1.194 to 1.204 | 1.191 to 1.204 | 1.193 to 1.204 | |
| Output before trim, 30 samples (V) | 1.187 to 1.232 | 1.185 to 1.232 | 1.188 to 1.231 | |

Under mismatch two rows miss at ss. 6 of the 180 wakes at ss took longer than 10 us, the worst 12.9 us, and 4 of the 30 samples rejected the ripple by less than 36 dB, the worst 30.3 dB. The samples that miss are largely the same for both rows. Both stay open in signoff/pending, and the design note on the lag capacitor records what was tried.

The quiescent current at ss and ff and the power-down current at tt and ss, which the specification does not set, come from `signoff sim` of the iq and ipd benches at those corners on the extracted core.

The wake row's limit is 10 us at every corner and its stretch 4 us at ss. The first wake at ss, from a long power-down, misses the stretch: the slew ends 1.4% under the final output and the rest settles with the lag time constant (see the design note on divider compensation). Re-wakes after sleeps of 1 to 10 us take 0.47 to 5.38 us.

The spread before trim has a sigma of about 10 mV at the output (9.6 to 10.3 mV over the corners). Most of it is the offset of the input pair, whose pfet_01v8_lvt devices have a threshold mismatch coefficient of 10.9 mV um. The trim leaves at most 0.76% of error over supply, load and temperature, against the 1.5% of the specification.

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

Drawn by `make plots` (stringtrim/plots.py) from the wakeup, load_step and loop_gain benches at tt on the extracted core, and by layout/picture.py from the GDS.

![Wake-up](plots/wakeup.png)

![Load steps](plots/load_step.png)

![Loop gain](plots/loop_gain.png)

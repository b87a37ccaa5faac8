# Extracted core against the schematic

Both columns come from the same netlists and benches at the specification's corners: `signoff sim signoff/stringtrim_ldo.toml wakeup load_step loop_gain --schematic` for the schematic, and the signoff run of signoff/stringtrim_ldo.toml for the extracted core (error_amp, beta_ref and trim_string extracted, capacitance only).

| Figure | Schematic tt, ss, ff | Extracted tt, ss, ff |
|---|---|---|
| Worst of six wakes at 1 mA (us) | 2.04, 4.82, 1.85 | 3.07, 5.97, 1.79 |
| Worst undershoot (mV) | 37.5, 42.6, 34.2 | 40.9, 45.1, 37.8 |
| Phase margin at 10 uA (degrees) | 74.1, 76.1, 71.4 | 69.5, 73.8, 65.6 |
| Phase margin at 1 mA (degrees) | 69.4, 67.3, 70.3 | 62.6, 61.0, 63.3 |
| Crossover at 10 uA (kHz) | 222, 115, 310 | 214, 111, 295 |
| Crossover at 1 mA (kHz) | 1232, 1136, 1241 | 1111, 1059, 1118 |

- The phase margin falls by up to 10% at 1 mA. The 35 fF of drawn wire on X lowers the X pole, and what remains of the coupling into GATE costs a few degrees more (see the note on GATE coupling).
- The undershoot rises by 6 to 10%, in line with the lower crossover at 1 mA.
- The first wake moves by more than 10% at tt (2.04 to 3.07 us) and ss (4.82 to 5.97 us). In both views the wake ends in the slow tail that the note on divider compensation describes, so a small change in where the slew ends moves the time to 1% by a large amount. We have not traced which part of the extracted netlist moves the end of the slew.
- Every row holds in both views.

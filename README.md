# stringtrim_ldo

stringtrim_ldo is a 1.2 V low-dropout regulator hard macro in SKY130 for the always-on rail of a batteryless sensor node. It runs from a harvester's boost output of 1.5 to 1.9 V, wakes a 1 mA load within 10 us, and is trimmed once at test through a 4-bit tap code on its feedback string. The error amplifier drives the pass gate in current mode: a pfet_01v8_lvt symmetrical first stage feeds a Monticelli floating class-AB stage, whose sink current a 1/40 replica of the pass device turns into output current. The crossover then no longer follows the pass device's transconductance, which changes about 35 times over the load range.

```
                     VIN (all blocks)
                                         GATE
  ┌──────────┐ IBIAS  ┌─────────────┐     │     ┌──────────┐
  │ beta_ref ├───────►│  error_amp  ├─────┼────►│ pass_fet ├──────┬──── VOUT
  └────▲─────┘ VREF ─►│ +           │     │     └──────────┘      │
       │        FB ──►│ -           │     │               ┌───────┴─────┐
       │              └──────▲──────┘     │               │ trim_string │◄── TRIM[3:0]
       │   ENO, ENB          │            │               └───────┬─────┘
       └─────────────┬───────┘            │ park                  │ FB
               ┌─────┴──────┐             │                      VSS
       EN ────►│ power_down ├─────────────┘
               └────────────┘
```

## Results

All figures come from one run of `signoff run signoff/stringtrim_ldo.toml` on the schematic (transistors with junction areas and estimated wire loads, no layout yet). tt is 1.8 V and 27 C, ss is 1.5 V, -20 C with resistors and capacitors high, ff is 1.9 V, 85 C with resistors and capacitors low. The trim rows use 30 fixed-seed mismatch samples at each corner.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Output at code 8, 10 uA and 1 mA, with ripple (V) | 1.164 to 1.236 | 1.207 to 1.211 | 1.203 to 1.208 | 1.208 to 1.211 |
| Output after trim, 30 samples, 1.5 to 1.9 V, 10 uA and 1 mA (V) | 1.182 to 1.218 | 1.192 to 1.203 | 1.191 to 1.203 | 1.193 to 1.203 |
| Output before trim at 27 C and 1.8 V, 30 samples (V) | printed | 1.182 to 1.232 | 1.180 to 1.232 | 1.183 to 1.232 |
| Wake-up to 1% at 1 mA (us) | 10, stretch 4 at ss | 2.12 | 3.91 | 2.61 |
| Undershoot, 10 uA to 1 mA (mV) | 80 | 44.7 | 63.1 | 40.7 |
| Phase margin at 10 uA and 1 mA (degrees) | 45 | 70.2, 73.6 | 74.7, 75.1 | 66.7, 73.4 |
| Ripple rejection at 10 kHz, 1.5 V, 1 mA (dB) | 36 | 40.4 | 38.4 | 41.2 |
| Quiescent current, no load (uA) | 30, stretch 15 | 13.5 | | |
| Power-down current (nA) | 200 | | | 15.8 |
| Reference start after enable or input ramp (us) | 2 | 0.39 | 0.44 | 0.37 |
| Model against transistors, undershoot (%) | 15 | open, the model is not built yet | | |

The datasheet in doc/ has the ports, the operating points and the plots. The design review table sits beside it, and each design failure met so far has a short design note.

## Running it

The PDK is expected under $PDK_ROOT (sky130A), with ngspice 45 and `signoff` on the path. Python 3.11 needs the packages in requirements.txt (matplotlib too, for `make plots`).

```
make sim CORNER=tt      # the whole regulator as transistors, VOUT at 1 mA and 10 uA
make test               # gm/ID tables, pytest and signoff run on each configuration
```

`signoff` is a tool this project needs: it runs the benches at every corner and judges each figure against the specification. Only SIGNOFF PASS, the last line of its output, is signed off. While a row or part stands in signoff/pending the verdict is SIGNOFF OPEN.

Other targets are `make trim SEED=7` (trims mismatch draw 7 at tt and prints VOUT before and after), `make gmid` (gm/ID tables in build/gmid), `make review` (the design review cases, outside CI) and `make plots` (the datasheet plots in doc/plots, drawn by stringtrim/plots.py). `make layout` and `make model` are not built yet.

## Repository

| Folder | Holds |
|---|---|
| cells/ | one subcircuit a file, and the top netlist stringtrim_ldo.spice |
| benches/ | ngspice decks, with the shared source and load fixture |
| stringtrim/ | Python: trim program, gm/ID tables, plots |
| signoff/ | configuration, the copy of the locked limits, the pending list |
| review/ | design review cases and their configuration |
| tests/ | pytest cases and their inputs in tests/cases |
| doc/ | datasheet, design review table, design notes, plots |

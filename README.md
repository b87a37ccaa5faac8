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

All figures in the first table come from one run of `signoff run signoff/stringtrim_ldo.toml` on the extracted blocks: all five drawn and extracted (capacitance only), wired by the top netlist. The quiescent current comes from the same run at tt. tt is 1.8 V and 27 C, ss is 1.5 V, -20 C with resistors and capacitors high, ff is 1.9 V, 85 C with resistors and capacitors low. The trim rows use 30 fixed-seed mismatch samples at each corner. The undershoot, the wake and the ripple rejection each have a row of the project's own with 8 samples at ss, the wake and the undershoot rows of the project's own at trim codes 0 and 15, and the input sag, power-on, light-load wake and 1 MHz rejection rows are the project's own too.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Output at code 8, 10 uA and 1 mA, with ripple (V) | 1.164 to 1.236 | 1.202 to 1.206 | 1.202 to 1.206 | 1.201 to 1.205 |
| Output after trim, 30 samples, 1.5 to 1.9 V, 10 uA and 1 mA (V) | 1.182 to 1.218 | 1.195 to 1.203 | 1.194 to 1.204 | 1.193 to 1.202 |
| Output before trim at 27 C and 1.8 V, 30 samples (V) | printed | 1.184 to 1.222 | 1.184 to 1.223 | 1.185 to 1.221 |
| Wake-up to 1% at 1 mA, worst of six wakes (us) | 10, stretch 4 at ss | 3.71 | 5.88 | 3.07 |
| Wake-up at codes 0 and 15 (us) | 10 | 3.48, 3.82 | 5.73, 6.04 | 2.90, 3.18 |
| Wake-up at ss, 8 mismatch samples at codes 0, 8 and 15 (us) | 10 | | 6.80, 6.96, 7.09 | |
| Overshoot of a wake at 10 uA (mV) | 18 | 8.4 | 9.1 | 9.1 |
| Wake-up to 1% at 10 uA (us) | 10 | 2.14 | 3.48 | 1.65 |
| Undershoot, 10 uA to 1 mA (mV) | 80 | 49.4 | 50.3 | 47.3 |
| Undershoot at codes 0 and 15 (mV) | 80 | 49.8, 49.0 | 50.2, 50.4 | 47.4, 47.2 |
| Undershoot at ss, 8 mismatch samples (mV) | 80 | | 57.6 | |
| Phase margin at 10 uA and 1 mA (degrees) | 45 | 67.1, 60.0 | 67.8, 56.8 | 64.3, 62.4 |
| Ripple rejection at 10 kHz, 1.5 V, 1 mA (dB) | 36 | 60.5 | 53.6 | 56.5 |
| Ripple rejection at ss, 8 mismatch samples (dB) | 36 | | 50.7 | |
| Ripple rejection at 1 MHz, 1.5 V, 1 mA (dB) | 30 | 37.1 | 34.1 | 38.3 |
| Overshoot after a sag to 1.2 V, 1 mA and 10 uA (mV) | 36 | 5.1 | 18.0 | 23.7 |
| Overshoot of a 1 ms power-on ramp, 1 mA (mV) | 12 | 0.64 | 0.05 | 2.00 |
| Quiescent current, no load (uA) | 30, stretch 15 | 13.05 | | |
| Power-down current (nA) | 200 | | | 16.2 |
| Reference start after EN edges of 10 ns to 1 ms and input ramps (us) | 2 | 0.75 | 0.83 | 0.70 |
| Model against transistors, undershoot (%) | 15 | 9.0 | 8.0 | 8.1 |

Each block also has a configuration of kind analog (signoff/error_amp.toml, signoff/beta_ref.toml, signoff/trim_string.toml, signoff/pass_fet.toml, signoff/power_down.toml) with zero DRC errors, an LVS match and rows of the project's own on that block alone, with its next stage as load. The macro's configuration, signoff/stringtrim_macro.toml, holds the whole drawn macro to DRC, LVS and signoff's lef check, and its own row is the phase margin on the extracted macro, with FB opened at the input pair's gates.

| Configuration | Own row | Limit | Worst, extracted |
|---|---|---|---|
| error_amp | class-AB sink at wake, FB at 0 V (uA) | at least 125 | 137.4 at ss |
| beta_ref | bias current into the amplifier's bias diode (uA) | 0.32 to 0.74 | 0.376 at ss, 0.652 at ff |
| beta_ref | bias current's change from 1.5 to 1.9 V in (%/V) | at most 5 | 2.21 at ff |
| trim_string | tap error from the designed table (%) | at most 0.1 | 0.022 at ff |
| trim_string | tap tree resistance at ss, 1.45 V, 8 samples (kOhm) | at most 70 | 32.8 |
| pass_fet | pass-to-replica ratio at 1 mA and 1.5 V in | 25 to 40 | 31.8 at ss, 33.0 at ff |
| power_down | EN low to GATE within 50 mV of VIN (us) | at most 0.5 | 0.016 at ss |
| stringtrim_macro | phase margin of the extracted macro at 10 uA and 1 mA (degrees) | at least 45 | 56.6 at ss, 1 mA |

On the extracted macro the margins are 66.6 and 59.7 degrees at tt, 67.6 and 56.6 at ss and 63.6 and 62.0 at ff, within 0.7 degrees of the extracted blocks, and GATE and FB share 0.171 fF. Each figure comes from `signoff run` on that configuration.

The model row compares the Verilog-A model (model/stringtrim_ldo.va), fitted at each corner from block runs on the extracted blocks, with the transistors on the three steps of load_step. Three planted circuit faults and one layout fault are caught: lag_floor_on_vr by the 8-sample undershoot row (88.7 mV), lag_hold_enables_swapped by the phase margin, replica_four_units (which moves the model's fitted replica ratio) by the wake-up row in the main configuration and by the ratio row of signoff/pass_fet.toml, and pair_dummy_gate_on_inn by the LVS of signoff/error_amp.toml. Every circuit fault reaches the drawn blocks through `make gds`, since the amplifier, pass_fet and power_down scripts take their devices and nets from the schematics. `make mismatch` ran 30 samples at each corner on the extracted blocks, with the wakes at trim codes 0, 8 and 15, and every row held in every sample except the reference start in one draw at ss, whose reference settles at 0.319 uA, just under its 0.32 uA window (see the datasheet). The worst wake over those samples is 7.23 us (ss, code 15). signoff/pending holds what stays open: the specification's 4 us stretch for the wake at ss, which the lag preset now trades for a light-load wake within 18 mV, the plan's lag error budget, and the reference window under mismatch. The datasheet in doc/ has the ports, the operation, the electrical table, the pins and the plots. The design review table sits beside it, and each design failure met so far has a short design note.

The specification has no logic, so there is no RTL, no Icarus reset test and no OpenROAD flow in this project. The trim code and the enable are pins.

## Running it

The PDK is expected under $PDK_ROOT (sky130A), with ngspice 45, OpenVAF, Magic, netgen, KLayout and `signoff` on the path. Python 3.11 needs the packages in requirements.txt.

```
make sim CORNER=tt      # the whole regulator at one corner, VOUT at 1 mA and 10 uA
make layout             # the drawn macro, then signoff run on each block, the macro and the main configuration
make test               # gm/ID tables, pytest, the drawn macro and signoff run on each configuration
```

`signoff` is a tool this project needs: it runs the benches at every corner and judges each figure against the specification. Only SIGNOFF PASS, the last line of its output, is signed off. While a row of the specification or a planted fault fails and stands in signoff/pending, the verdict is SIGNOFF OPEN. The project's own items in that list (keys without a colon) are records of misses outside CI and are printed with it.

`make sim` and `make trim SEED=7` run on the extracted blocks once `make gds` has drawn them. `make trim` trims mismatch draw 7 at tt and prints VOUT before and after. Other targets are `make gds` (the drawn macro and its blocks in build/layout, from the kit's Magic device generators and the scripts in layout/, and the macro's LEF), `make gmid` (gm/ID tables in build/gmid), `make review` and `make mismatch` (the design review cases and the 30-sample mismatch record, outside CI), `make plots` (the datasheet plots and the layout picture in doc/plots, drawn by stringtrim/plots.py and layout/picture.py) and `make model`. `make model` fits the model at tt, ss and ff through the model bench, runs wakeup and loop_gain on the transistors beside it, prints the model against the transistors for undershoot, wake time and phase margin, and draws the ripple rejection from 100 Hz to 10 MHz on the extracted blocks beside the model, and the model's duty cycle (stringtrim/model_record.py). It takes about 6 minutes on 8 cores.

## Views handed over

| View | Where it comes from |
|---|---|
| GDS | build/layout/stringtrim_ldo.gds from `make gds`: layout/stringtrim_ldo.py places the five blocks drawn by their own scripts in layout/ |
| LEF | build/layout/stringtrim_ldo.lef from `make gds`: Magic's `lef write` on the GDS (layout/lef.tcl), every pin at the macro's edge, the rest as obstruction |
| SPICE netlist | cells/stringtrim_ldo.spice over the five block netlists in cells/, as LVS compares them |
| Extracted netlist | `signoff extract signoff/stringtrim_macro.toml stringtrim_ldo --to build/extracted`, flat, capacitance only |
| Verilog-A model | model/stringtrim_ldo.va, compiled by OpenVAF; its parameters are fitted at each corner by the model bench (stringtrim/model.py) |

None of the built views is committed. The datasheet gives the pins, their layers and sides, and the macro's size.

## Repository

| Folder | Holds |
|---|---|
| cells/ | one subcircuit a file, and the top netlist stringtrim_ldo.spice |
| layout/ | device lists, the Magic device and LEF steps, one gdstk script a block and the top script |
| benches/ | ngspice decks, with the shared source and load fixture |
| stringtrim/ | Python: trim program, model fit and record, gm/ID tables, plots |
| model/ | Verilog-A model, compiled by OpenVAF into build/ |
| signoff/ | configuration, the copy of the locked limits, the pending list |
| review/ | design review cases and their configuration |
| tests/ | pytest cases, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet, design review table, design notes, plots |

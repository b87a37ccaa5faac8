# Sag return overshoot once the tap tree was fast

With the lvt tap tree (see the note on the tap tree at the slow corner), the row sag_overshoot at ss and 1 mA rose from 31.5 to 59.0 mV against its 36 mV, while tt and ff stayed at 19.3 and 23.1 mV at worst (`signoff run signoff/stringtrim_ldo.toml`, sag bench, extracted blocks).

## Cause

We reran the sag deck of that run at ss with the run's start-up file, the 10 uA and ramp regulators left out, and the waveforms written out.

- In the sag to 1.2 V, WAKE stands high through the ceiling, yet the lag node climbed from 0.63 to 1.03 V. The preset's nfet switch joins the lag node to the sink copy near 0.6 V, and with 1.2 V on its gate, body effect leaves it all but off at ss, -20 C.
- The same deck with the old trim_string extracted gave 25.3 mV with the node wound up just as far. In a slow draw the old tree was hundreds of kOhm, so during the 2 us of the return FB kept the capacitive ratio and read 18 mV over its tap as VOUT passed 1.13 V. X had fallen to 0.76 V at 174 us, against 1.03 V with the fast tree.
- That lead, not the preset, had held the return within 36 mV. With the fast tree FB sits on its tap, and the loop lets go only as the output arrives.

## Fix

- An lvt pfet beside the nfet switch, gated by WAKEB, makes the preset a transmission gate. The lag node then stays at 0.62 to 0.64 V through the sag.
- The feed-forward MIM grows from 16.9 to 19.5 um. FB's fast ratio is then about 0.57 against the string's 0.5, so FB leads VOUT for about 0.4 us after a fast move.

| Deck rerun at ss, 1 mA | Overshoot (mV) |
|---|---|
| fast tree, as it was | 59.0 |
| old tree | 25.3 |
| transmission gate | 39.5 |
| feed-forward MIM at 19.5 um | 47.1 |
| feed-forward MIM at 21 um | 39.5 |
| transmission gate and MIM at 19.5 um | 27.9 |
| switch moved into the copy's source | 38.2 |

The last case, tried first, held the node during the sag but let the feed lift it by 90 mV as WAKE fell, because WAKEB rises late at ss and the feed outlived the copy.

The signoff run after the change gives 19.3, 27.8 and 23.1 mV at tt, ss and ff (worst of 1 mA and 10 uA), meets every other row and catches the three planted faults, lag_floor_on_vr by 85.4 mV against 80.

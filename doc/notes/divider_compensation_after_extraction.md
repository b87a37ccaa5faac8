# FB divider compensation after extraction

With the string drawn and the shunt MIM still at 15.5 um, a wake at no load overshot to 1.258 V at tt on the extracted core, against 1.226 V on the schematic, and the iq bench read 7.6 uA because the output was still bleeding that overshoot through the string in its window (iq bench at tt, then the same deck with its waveforms written out).

## Cause

The drawn FB net and tap tree carry about 120 fF more than the first estimate of pair gate, wire and tree. The divider was then under-compensated: the review case poles gave its ratio 0.40 dB below the DC value at 10 MHz on the extracted core, against 0.22 dB above on the schematic. During the wake ramp of about 0.9 V/us, FB read 2.8% below its DC share of VOUT, so the loop stopped the ramp late.

## Fix

xshunt goes from 15.5 to 13.5 um. We swept it on the extracted core at tt (no-load wake, 15.5 down to 13 um) and took the size at which FB tracks VOUT at the DC ratio during the ramp, 0.4998 against 0.4990. The no-load wake then peaks at 1.224 V, iq reads 13.6 uA in a settled window, and the worst phase margin (ff, 10 uA) rose from 55.1 to 57.0 degrees in the signoff run of signoff/stringtrim_ldo.toml. The shunt sits right-aligned under the feed-forward MIM so that the FB column lands on both top plates.

The iq bench now prints no figure when the output moves by more than 0.5 mV between the two halves of its window, which the 15.5 um case would have tripped.

## Wake at ss after the fix

The same change took the first wake at ss, 1 mA, from 3.15 to 6.06 us, and 6.60 us after the floating pair change that followed. The 10 us wakeup row still holds, but the 4 us stretch row at ss is missed (signoff run of signoff/stringtrim_ldo.toml on the extracted core).

- The slew ends when WAKE falls, with the output at 1.185 V, 1.4% under its final value, and the lag node at 0.61 V against its 1 mA level of 0.634 V. The rest of the error decays with the lag time constant of about 6 us.
- With the shunt at 15.5 um the lagging divider carried the ramp on into the band, so the earlier 3.15 us came from that error.
- The lag preset holds the node about 50 mV over its light-load level, a compromise between a wake at 10 uA and one at 1 mA, which the plan does not aim to close in this cut. We tried a narrower preset diode (xpredn W 1.0, 0.7 and 0.5 um, on the extracted netlist at ss). The lag node at the end of the slew rose only from 0.606 to 0.627 V and the output at 5 us from 1.187 to 1.190 V, so the diode stays at 1.5 um.

# Lag capacitor and the slow corner under mismatch

The second `make mismatch` run, on the extracted core with the floating pair change, met the undershoot and phase margin rows in every sample but missed two rows at ss. The wake took up to 12.8 us in one sample, with 8 of 540 wakes over 10 us, and the ripple rejection fell to 31.5 dB, with 4 of 90 samples under 36 dB. The same samples missed both.

## Cause

- The slow wakes settle with the lag time constant. In those samples the lag node at the end of the slew sits further from its 1 mA level, and with 375 kOhm and 16.4 pF the tail takes 6.2 us per e-fold.
- Below the lag zero at 26 kHz the lag network is a capacitor, so the loop gain at 10 kHz scales with 1/C_lag. In four samples at ss (two failing, two passing) the reference's output current carried the same ripple, about 0.1 uA per volt of input ripple at 10 kHz, while the ripple at VOUT differed by 7 dB. We take the path to be an input offset that follows the bias current, set by each sample's mismatch, and did not trace it further. A larger loop gain at 10 kHz suppresses it in every sample.

## Fix

Six lag MIM units instead of nine, 10.9 pF, so the zero moves to about 39 kHz and the tail to 4.1 us per e-fold. The phase margin at 10 uA falls by 2 to 4 degrees and the nominal undershoot at ss rises from 41.1 to 45.1 mV. The units stand two across and three high, which takes 33 um off the width of error_amp.

| Lag capacitor | Worst wake of 30 samples at ss | Worst ripple rejection of 30 samples at ss |
|---|---|---|
| nine units | 13.6 us, 10 of 180 wakes over 10 us | 33.7 dB, 2 samples under 36 dB |
| six units | 8.55 us | 36.7 dB |

Both rows come from `signoff sim review/mismatch.toml wakeup psrr --corner ss --samples 30 --schematic`. The 30-sample record on the extracted core is in the datasheet and the design review. The bias current's ripple itself stays as it is, and a cascoded reference would be the next step if the ripple row needs more margin.

## On the extracted core

`make mismatch` with six units, on the extracted core, still misses both rows at ss: the worst wake is 12.9 us (6 of 180 wakes over 10 us) and the worst ripple rejection 30.3 dB (4 of 30 samples under 36 dB), against 12.8 us and 31.5 dB with nine units. The extracted netlist draws its mismatch in another order, so these are other samples than on the schematic. The failing samples are largely the same for both rows, and in them every wake after a sleep of 3 us or more is slow as well, so the loop itself settles slowly there.

We keep six units, since they improve the nominal wake (6.60 to 5.97 us at ss) and ripple rejection (38.1 to 38.9 dB at ss) and save 33 um of width, at the cost of 4 mV of nominal undershoot. Two attempts are recorded for the wake (the preset diode in the note on divider compensation, and this one) and one for the ripple rejection. Both rows stay open in signoff/pending.

# Lag preset level under mismatch

Two 30-sample draws at ss on the extracted core missed the 10 us wake row in 6 and 4 of 180 wakes (worst 12.9 and 12.6 us). The slow draws were also slow after sleeps of 3 to 10 us, where the preset has overwritten the held lag node, so the level that the preset leaves when WAKE falls was the suspect. On the schematic at ss the same bench gave 8.55 us for the worst of 8 samples (wakeup bench, ss, 8 samples, schematic).

## Cause

- The old preset held the lag node between a follower from VBN and a diode. While the first stage drove X high, the diode carried only the first stage's current, so the level followed that current, which falls towards zero as FB nears VREF and moves with each draw's pair offset.
- Its level was a fixed step over the idle level, not the 1 mA level that the loop needs after a wake.

## Fix

- While WAKE is high, a copy of the sink (W 2 against the sink's 20, the same L 0.25) is fed 4 uA at tt from the bias, about a tenth of the 31 uA full-load sink current, so it sets the lag node at the sink's full-load density and tracks the sink over corner and mismatch. The first stage's current adds to the feed, not in place of it.
- One nfet_01v8_lvt switch joins the copy to the lag node, and an inverter on WAKE stops the feed only after it opens. A first cut switched the copy and the feed each with its own NMOS on WAKE: the feed switch, whose source sits at the lag node, opened first as WAKE fell, the copy pulled the lag node down alone, and the lag error at ss was -20 to -50 mV (8 samples).
- An lvt transmission gate in place of the single switch, its PMOS driven from the inverter, stays closed until WAKE reaches the inverter's threshold, so the preset holds the lag node for longer while WAKE falls. It took the worst wake at ss to 12.49 us (4 of 48 wakes over 10 us) with the lag error still within -16.8 and +22.7 mV, and we dropped it.
- The wakeup bench prints beside each wake time the lag error where WAKE last falls, against the settled 1 mA level of the lag node.

| Wakeup bench, schematic | Worst wake (us) | Lag error when WAKE falls (mV) |
|---|---|---|
| ss, 8 samples, before | 8.55 | not printed |
| ss, 8 samples | 7.30 | -16.0 to +19.3 |
| ss, nominal | 4.30 | +0.6 to +5.7 |

## What remains

The slow draws are no longer set by the lag node. A trial with a wider copy (W 3) brought the lag error at ss to -24 to +12 mV over 8 samples but the worst wake to 9.12 us. In that draw (sample 5) the lag node is within 3 mV of its settled level when WAKE falls, and FB already sits at its settled 0.6044 V, yet VOUT is 38 mV low and creeps up with a time constant of about 5 us, as the ratio of FB to VOUT moves from 0.515 to 0.499. The tail of those draws is therefore the settling of the feedback divider after the slew, which lies in trim_string, and we keep the copy at W 2.

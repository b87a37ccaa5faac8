# Light-load wake and the lag preset level

While WAKE is high the lag preset holds the lag node at a fixed level, so the lag capacitor never winds up during the slew. That level now sits at a 13 uA sink, between the idle sink and the 31 to 38 uA of a 1 mA load: the sink copy is W 6 um against the sink's 20 um, fed 4 uA. The lag capacitor is four 30 um MIM units (7.3 pF), so the lag zero sits near 58 kHz.

## What was seen

A wake from a long power-down at 10 uA peaked 25.5, 24.3 and 27.4 mV over its final level at tt, ss and ff and stayed outside the 1% band for 16 to 17 us (review case wake_light, extracted blocks). The plan allows 18 mV.

## Cause

We reran the tt deck of that case with the amplifier's inner nodes written out.

- The release itself is quick. The output arrives at 1.2101 V, 4.5 mV over its final 1.2056 V, and GATE leaves the sink's hold within about 100 ns.
- The overshoot builds over the next 2 us. FB stands 11 to 13 mV over VREF, yet GATE stays at 0.86 to 0.99 V and the pass carries about 200 uA against the 10 uA load, so the output creeps from 1.2101 to 1.2309 V at about 15 mV/us.
- WAKE stays high for those 2 us, since the detector stack sinks only about 0.1 uA against its 50 nA pull-up into about 70 fF, and the preset holds the lag node at 0.59 to 0.62 V. That is the 1 mA level (0.578 V), while 10 uA settles at 0.490 V.
- Once WAKE falls the first stage must move the lag node 0.1 V with the current that the output's error gives it, about 0.2 uA, so the lag node relaxes with the lag network's own time constant of about 4 us. At 10 uA only the load bleeds the output back, about 1.1 mV/us.
- At ss the preset level also depended on X. X stands near the rail during the slew and drives about 2 uA through the lag resistor into the copy, so the copy's level tracked X more than its own feed.

## Attempts

Each was run as the review case's decks at each corner with error_amp's extracted netlist edited, 100 us long, the final level taken from 90 to 100 us (the tap tree of the previous drawing). Overshoot in mV and time to 1% in us.

| Change | 10 uA, tt | 10 uA, ss | 10 uA, ss 85 C | 1 mA wake, ss |
|---|---|---|---|---|
| as drawn | 25.5, 16.0 | 24.0, 17.0 | 27.2, 19.3 | 3.8 |
| WAKE buffered by inverters from a small detector node | 22.2, 13.0 | 23.0, 16.0 | 25.5, 17.8 | 3.8 |
| lag network opened from X while WAKE is high | 102.5, 82.6 | 99.8, 83.0 | 88.4, 72.9 | 4.9 |
| feed cut to 1 uA, WAKE buffered | 10.7, 1.4 | 12.8, 7.4 | 14.1, 7.9 | 5.1 |
| copy a quarter of the sink | 11.6, 1.5 | 11.5, 3.2 | 13.6, 7.5 | 6.0 |
| copy a quarter, four lag units | 10.9, 1.5 | 10.2, 3.2 | 12.4, 6.1 | 5.6 |

- Buffering WAKE made its fall sharp but left the lag node at the 1 mA level, so the creep stayed.
- With the lag network opened, X had no load but the first stage's output resistance and ran to the rail at every release.
- A lower feed fixed the light load, but at ss the copy still followed X's current.
- A wider copy sets the level from its feed. Fewer lag units shorten the doublet's tail, by which a 1 mA wake now settles from below.

## Fix and its cost

- The copy is first a quarter of the sink (W 5) and the lag capacitor four units. The preset level then lies between the light and the full load, so every wake settles through the doublet by a few mV from one side or the other.
- With W 5 the signoff run met the light-load rows, but the review case gave 12.9 mV at no load at ss, 85 C, just over the 1% band, where only the string's 1 uA bleeds the output, so it re-entered the band 14.8 us after the edge. The copy went to W 6.
- A 1 mA wake now ends a little under its final level and settles from below. At ss the worst of six wakes takes 5.88 us instead of 3.77 us (signoff run). The 10 us row holds at every code and in every sample of the 8 at ss (7.09 us at worst), but the specification's 4 us stretch at ss, which gates nothing, is no longer met and stays in signoff/pending.
- The margin at 10 uA falls 3 to 5 degrees, and the undershoot at ss rises from 45.1 to 50.3 mV, from the four lag units.

With the copy at W 6, the review case wake_light on the extracted blocks (`make review`, final level from 280 to 300 us) gives, as overshoot in mV and time to 1% in us:

| Corner | No load | 10 uA | 100 uA | 1 mA |
|---|---|---|---|---|
| tt | 8.9, 2.1 | 8.4, 2.1 | 4.9, 2.2 | 0, 3.7 |
| ss | 9.7, 3.5 | 9.1, 3.5 | 4.4, 3.6 | 0, 5.9 |
| ff | 9.5, 1.7 | 9.1, 1.7 | 6.2, 1.7 | 0, 3.1 |
| tt, -20 C | 8.2, 2.1 | 7.7, 2.1 | 4.1, 2.1 | 0, 3.5 |
| tt, 85 C | 9.6, 2.3 | 9.1, 2.3 | 5.8, 2.4 | 0, 3.9 |
| ss, 85 C | 10.4, 3.3 | 9.9, 3.3 | 5.9, 3.4 | 0, 5.5 |
| ff, -20 C | 7.5, 1.6 | 7.1, 1.6 | 4.0, 1.6 | 0, 2.8 |

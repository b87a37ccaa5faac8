# Tap tree too slow at ss once every block was extracted

With pass_fet and power_down drawn, the main configuration simulates every block as extracted, and the mismatch samples of the trim row became new draws. Two of the 30 samples at ss then missed output_trimmed at 1.5 V and 1 mA: 1.1786 V (sample 3, code 6) and 1.1813 V (sample 14, code 7), against the 1.182 V floor (`signoff run signoff/stringtrim_ldo.toml --only spec`, trim bench).

## Cause

- The rerun of sample 3's trim deck with signoff's start-up file and its waveforms written out showed the output at 1.149 V when the wake ended at 5 us, creeping to 1.180 V by 41 us, with GATE (0.321 V), X (0.639 V) and the lag node all but still.
- FB stood at 0.602 V while the selected tap (tap6) read 0.581 V at 8 us and 0.594 V at 40 us. Almost all of the difference sat across the first-level switch (tap6 to first3), the rest across the fourth.
- After a fast move of VOUT, FB first takes the ratio of the feed-forward and shunt capacitors and then relaxes to the tap through the tree. The tree's switches pass about 0.6 V, where the pfet is off at ss, -20 C, 1.5 V and the minimum nfet_01v8 has body effect. In a slow draw one switch reaches megaohms, so the relaxation takes tens of microseconds and the trim bench, which reads the output 36 to 41 us after the wake, reads it short.
- The earlier draws at ss had not shown it. The design review's finding on the tap tree had seen the same creep in held-out draws.

## Fix

The tree's nfets are nfet_01v8_lvt at W 1.68 um, four times the minimum width, and the pfets stay. Each switch's drain and source grow from 0.12 to 0.49 um2, small beside the 1.16 pF that FB carries. trim_string's configuration gains a row of its own, tree_resistance: the resistance from the selected tap to FB at every code, at ss with 1.45 V on the gates, at most 70 kOhm, which keeps FB's relaxation under 0.5 us with about 330 kOhm of string behind the tap. Over the 16 codes and 8 fixed-seed samples it measures 15.3 to 28.7 kOhm (`signoff run signoff/trim_string.toml`, extracted string). DRC, LVS and the tap-table row pass as redrawn.

The fast tree took away a lead that FB had kept in slow draws, and the return from an input sag then overshot at ss (see the note on the sag return). With that mended, the signoff run of the main configuration gives the output after trim within 1.1950 to 1.2030, 1.1952 to 1.2034 and 1.1936 to 1.2036 V at tt, ss and ff over 30 samples, and the worst of 8 wakes at ss 4.02 us, against 7.16 us with the old tree.

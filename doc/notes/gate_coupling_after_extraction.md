# Phase margin lost to wiring coupled into GATE

The first extracted run of signoff/stringtrim_ldo.toml gave a phase margin of 53.6 degrees at tt and 47.2 degrees at ff at 10 uA, against 68.0 and 63.5 degrees on the schematic, and about 62 degrees at 1 mA against 70. Every other row moved by less than 10%.

## Cause

We ran loop_gain at tt with one extracted cell at a time, then with the extracted error_amp stripped of the parasitic capacitance of one net at a time.

- The extracted beta_ref and trim_string cost at most 1.6 degrees.
- The extracted error_amp without any parasitic capacitance gave 68.0 degrees, so the devices and resistors as drawn are not the cause.
- Removing the 7.4 fF between P and GATE alone gave back 11.7 degrees. Added to the schematic, 2 fF from P to GATE cost 3.7 degrees and 3 fF from X to GATE 4.6 degrees.

At 10 uA the replica holds GATE at about 250 kOhm, so the class-AB stage has a gain of about 70 from X or P to GATE, and any capacitance from GATE back to them is multiplied by that gain. The cascode xlimit keeps the sink device's own drain off GATE, but a wire does not. In the first layout the GATE column ran next to SD and P on met4 and its tracks ran beside the X and P tracks in every channel.

## Fix

In layout/error_amp.py the GATE column now stands next to LAG, which the lag capacitor holds still, and its track runs last in each channel with an empty track before it. xtop and xsource moved into the third row beside xfp, so P and GATE span three rows instead of five. P to GATE fell from 7.4 to 1.7 fF and X to GATE from 3.1 to 0.5 fF.

The signoff run of signoff/stringtrim_ldo.toml on the extracted core then gave 62.1 and 63.2 degrees at tt and 57.0 and 63.6 degrees at ff, at 10 uA and 1 mA. The floating pair change that followed (see its note) lowered the 10 uA crossover and raised those to 72.2 and 67.9 degrees at 10 uA. What remains is the capacitance of the X and P wires themselves: with R_lag at 375 kOhm, the 35 fF of wire on X moves the X pole from about 8 to 5 MHz, which costs about 4 degrees at 1 mA, as the budget correction in the design review expected.

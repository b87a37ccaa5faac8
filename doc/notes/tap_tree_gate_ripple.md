# Input ripple through the tap tree's gates

The tap tree is 30 nfet_01v8_lvt switches at W 1.68 um with no pfet beside them. Each TRIM pin drives one inverter, which gives trimNb, and a second inverter driven from trimNb gives the true select. All eight inverters, with their pfet wells, run from a quiet rail that two res_xhigh_po units (850 kOhm at tt) feed from VIN and two nfet_01v8 capacitors (W 15, L 5, 1.19 pF) hold to VSS, so the rail's pole sits near 160 kHz. The tree never sees a pin, and its gates carry the rail's ripple whatever drives TRIM.

## Cause

- The psrr bench at 1.5 V and 1 mA gave 23.7, 24.5 and 23.2 dB at 1 MHz at tt, ss and ff on the extracted core, against the plan's 30 dB.
- We reran that run's decks with FB opened for AC (a 1 MH inductor from the string's FB to the amplifier's input, 1 F from there to VSS). At tt and 1 MHz, FB carried 0.041 of the input ripple and VOUT 0.0138, so about 0.03 of VIN reached FB without passing through VOUT.
- Every selected switch had its gate on trimNb, an inverter output powered from VIN, or on the pin itself. Its channel capacitance carries that ripple onto the tree's nodes, which see about 300 kOhm of string. The 30 tree pfets added their VIN wells beside FB.
- f_c is near 1.1 MHz at 1 mA, so the loop cannot take out what reaches FB there.

## Fix

- The tree pfets are gone. The nfets alone conduct at every corner, since their gates see at least 1.45 V: the tree row measures 14.05 to 32.8 kOhm over every code and 8 draws at ss, -20 C, 1.45 V, against 70 kOhm.
- Every tree gate comes from an inverter on the quiet rail. The inverters keep their sizes (pfet L 0.25 um for leakage). With every inverter's leakage the rail sits 59 uV under VIN at ff, 85 C, 1.9 V and 11 uV under it at ss, -20 C, 1.45 V (operating points of the extracted string at codes 0, 5, 10 and 15).
- res_xhigh_po draws the 850 kOhm in two units of the string's unit length (424 kOhm each at tt, 487 kOhm at ss, 360 kOhm at ff, from an operating point of the kit model), where res_high_po would take 15. The MOS capacitors give 7.8 to 7.9 fF/um2 with 1.5 to 1.9 V on the gate (AC runs of the kit model), so 150 um2 give about 1.19 pF.
- In the layout the eight inverters stand on shared guard rings, the pfets in one well on the rail. The resistor and the capacitors stand west of the string, and VIN enters only at the resistor's far end, so no VIN metal runs beside the tree, the taps or FB. The cell's outline and its other pins stay where they were, and the VIN pin moves 1.4 um along the west edge.

## Results

All figures are at 1.5 V in and 1 mA, from `signoff sim signoff/stringtrim_ldo.toml psrr --corner tt,ss,ff`, with `--schematic --samples 0` for the schematic columns. Before is the tree with its pfets and its gates on VIN.

| Rejection (dB), tt, ss, ff | Schematic before | Schematic after | Extracted before | Extracted after | Extracted after, 8 samples each |
|---|---|---|---|---|---|
| 10 kHz | 58.1, 51.0, 55.5 | 57.2, 50.1, 55.4 | 57.8, 51.3, 55.1 | 56.5, 49.5, 55.0 | 54.2, 46.8, 53.7 worst |
| 100 kHz | 37.4, 36.9, 37.9 | 47.6, 47.8, 46.3 | 34.7, 34.7, 35.2 | 47.4, 49.2, 45.9 | 46.4, 45.3, 45.3 worst |
| 1 MHz | 27.4, 28.6, 26.7 | 40.9, 40.0, 41.3 | 23.7, 24.5, 23.2 | 37.3, 34.2, 38.5 | 36.6, 33.1, 38.1 worst |

With FB opened as above, the extracted core now carries 0.0114 of the input ripple on FB at tt and 1 MHz (0.0144 at ss), with VOUT unchanged at 0.0138 (0.0204 at ss).

What is left at ss comes mostly from outside the string. We reran the extracted core's decks with trim_string's schematic in place of its extraction:

| 1 MHz (dB), tt, ss, ff | Rail as built | Capacitance doubled | Rail held by an ideal source |
|---|---|---|---|
| trim_string schematic in the extracted core | 37.7, 34.6, 38.8 | 39.6, 35.6, 41.8 | 42.3, 36.9, 46.5 |

The drawn string costs 0.3 to 0.4 dB of that, and a larger capacitor would buy at most 2.3 dB at ss. The 10 kHz rejection fell by 1.8 dB at ss, and with the ideal source it falls further (46.8 dB), so the old gate ripple had partly cancelled the loop's own feedthrough there. The 36 dB row keeps 10 dB in hand.

## Effects elsewhere

- FB's extracted wiring capacitance is 57.6 fF in trim_string alone, against 58.7 fF before (`signoff extract`). FB to VIN (0.37 fF) and FB to TRIM3 (0.51 fF) are gone. In the macro FB carries 98.0 fF against 99.1 fF, GATE to FB stays 0.171 fF, and the macro's margin is 57.0 degrees at ss and 1 mA.
- VIN couples 1.45 fF and each TRIM pin about 0.8 fF onto the rail, which is under 0.3% of its capacitance with every pin tied to VIN.
- Wake at ss, worst of six wakes 3.81 us against 3.77 us, and 4.07 us in the worst of 8 samples against 4.02 us (`signoff sim ... wakeup sag --corner ss`).
- The overshoot after a sag to 1.2 V at ss fell from 27.8 to 22.4 mV. The same sag deck with the rail's resistor shorted gives 26.9 mV, so most of the gain comes from the rail, which lags VIN on the return and the tree's gate drive with it.
- Trim at tt over 30 samples: 1.1949 to 1.2031 V after trim and 1.1868 to 1.2209 V before (`signoff sim ... trim --corner tt`). The tap error is at most 0.022% at ff, and the power-down current at ff (16.2 nA) and the quiescent current at tt (13.06 uA) are as before.

# Supply rejection set by the first stage

The ripple rejection at 1.5 V in and 1 mA was flat from 100 Hz to 10 kHz, near 40 dB at every corner, while the loop gain there is 40 to 70 dB. On the schematic at ss the psrr bench gave 39.1 dB at 10 kHz, and 30 fixed-seed samples gave 36.7 to 41.3 dB against the 36 dB limit. Above 100 kHz the rejection fell to 26.9 dB at 1 MHz at tt.

## Paths

We split the input ripple by superposition in an analysis copy of the psrr deck. Each block, and each group of devices in error_amp, takes its VIN through its own 0 V source, and the AC source sits on one of them at a time. A second copy holds X and FB at AC ground with 1 F each, so the loop stays closed at DC and the current into X per volt of VIN, divided by the pair's transconductance, gives the first stage's input-referred supply sensitivity. In a third run the reference's VIN carries no ripple, which stands in for an ideal bias current. None of these copies is a bench.

| Path at ss, 1.5 V, 1 mA, schematic | 100 Hz | 10 kHz | 1 MHz |
|---|---|---|---|
| whole regulator, before (dB) | 39.9 | 39.1 | 29.9 |
| error_amp alone, before (dB) | 40.5 | 40.1 | 30.3 |
| pass_fet alone (dB) | 62.2 | 46.6 | 38.2 |
| trim_string alone (dB) | 98.9 | 59.8 | 39.3 |
| beta_ref alone (dB) | 79.6 | 78.2 | 61.8 |

- Below 100 kHz the first stage sets the rejection. PMIR follows VIN, so the drains of xturn and xpush move one for one with VIN while those of their diode partners do not. At ss xturn's 52 nS and xpush's 23 nS put about 75 nA/V into X, and xfeedr's 13 nS takes about 13 nA/V out of it through xnref and xbottom. The held-X run gives 61 nA/V, or 4.7 mV/V at the input (4.0 mV/V at tt, 3.8 at ff).
- The reference's own supply sensitivity adds little at the corners: with its ripple removed the first stage's figure moves by under 0.1 mV/V. Under mismatch it counts for more, which is the reference's own budget.
- Above 100 kHz the input pair's well sets it. The well sat at VIN, and its capacitance to the gate carried the ripple into FB, whose source impedance is about 290 kOhm. Moving only the pair's bulk terminals gave 29.0 dB at 1 MHz on its own at ss.

## Fix

- xturn, xpush and xfeedr are cascoded. The NMOS cascode xturncas takes VCN, two lvt Vgs from a stack fed by IBIAS, so xturn's drain sits about 0.53 V up at ss. The PMOS cascodes take VCP, one regular-threshold Vsg under VIN, and leave 0.35 V across xpush at ss.
- The PMOS diode side carries the same cascode (xpmircas), so xpmir and xpush see the same Vsd. Without it the settled output at code 8 sat 3 to 7 mV lower than before (1.2039 against 1.2072 V at ss, 1.2038 against 1.2109 V at ff, load_step).
- VCP's feed mirrors VCNB. A first cut fed it from NREF, which itself comes through the VCP cascode, so each waited on the other at wake: NREF rose 0.9 us late, and the worst wake at ss took 5.92 us against 4.82 us before. A VCP that drifted to VIN in a long sleep could have held both off. With both fixes the worst wake at ss takes 4.90 us.
- The input pair sits in its own well tied to TAIL. The layout needs a separate n-well for the pair and its dummies.
- The two bias branches add 0.87 uA of quiescent current.

At ss, -20 C, 1.485 V in with VREF 0.6 V, every first-stage device keeps at least 130 mV beyond Vdsat (xturncas 0.18 V against 0.05 V, the tail 0.30 V against 0.14 V). At wake with FB at 0 V, X still reaches 1.28 V and the sink row holds at 137.3 uA at ss.

## Results

All figures are from the schematic at 1.5 V in and 1 mA.

| Figure | Before tt | Before ss | Before ff | After tt | After ss | After ff |
|---|---|---|---|---|---|---|
| input-referred supply sensitivity (mV/V) | 4.0 | 4.7 | 3.8 | 0.27 | 0.30 | 0.50 |
| rejection at 100 Hz (dB) | 41.4 | 39.9 | 41.9 | 60.7 | 58.5 | 56.7 |
| rejection at 10 kHz (dB) | 41.0 | 39.1 | 41.6 | 54.8 | 48.9 | 54.2 |
| rejection at 100 kHz (dB) | 34.3 | 32.5 | 35.4 | 42.6 | 42.8 | 42.5 |
| rejection at 1 MHz (dB) | 26.9 | 29.9 | 25.9 | 35.1 | 44.5 | 33.0 |
| worst of 30 samples at 10 kHz (dB) | | 36.7 | | 51.8 | 45.6 | 52.5 |
| worst of 30 samples at 1 MHz (dB) | | | | 33.6 | 39.9 | 32.1 |

After the fix error_amp alone rejects 65.8 dB at 10 kHz and 48.5 dB at 1 MHz at ss. Two paths outside the amplifier remain:

- At 10 kHz the pass device's own VIN sets the rejection (46.7 dB alone at ss, 52.5 dB at tt), through the loop gain at 10 kHz.
- From 100 kHz to 1 MHz the string's VIN sets it (32.8 dB at 1 MHz at tt, 31.3 dB at ff). Its tap switches and inverters sit on VIN, and their wells couple the ripple into FB. The pass device adds 38 to 42 dB at 100 kHz.

The phase margin moved by at most 1.2 degrees (66.7 degrees worst, at ss and 1 mA).

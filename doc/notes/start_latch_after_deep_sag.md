# Late restart after the input sags to 0 V

With EN held high, VIN sagged at 60 mV/us from 1.8 V, held 50 us and returned at 60 mV/us. Sags to 1.2 and 0.5 V were harmless, since the core keeps a few nA at 0.5 V and restarts on its own as VIN returns. On the schematic at ss, -20 C, with a standard PMOS as the latch holder xholdp, a sag to 0.2 V restarted 3.9 us after VIN was back at 1.5 V (the bias settled at 1.74 V), and a sag to 0 V settled only at 1.35 V.

## Cause

At 0 V the core stops completely, so the latch must set again on the return. running is left near 0.3 V on its capacitor, and xholdp, a pfet_01v8 with about 1 V of threshold at ss, -20 C, turned on only when VIN had passed 1.2 V.

## Fix

xholdp is a pfet_01v8_lvt of the same size. On the schematic at ss the bias then settled at 1.07 V (sag to 0.2 V) and 1.02 V (sag to 0 V). The extracted cell settles at 0.85, 1.19 and 0.85 V after a sag to 0 V at tt, ss and ff, and the start-up still draws 0.25 nA at ff once the core runs, so the stronger holder costs nothing there. The startup_sag review case keeps the sags to 1.2, 0.5 and 0 V.

# Startup bench: the amplifier load at balance

The first `make mismatch` run with the start-up latch missed reference_startup in 15 of 90 samples. Each miss was the 1 ms EN edge with the input ripple on, and each printed a start of 143 to 626 us, although the reference had started within 0.9 us in the same case (make mismatch, startup, 30 samples a corner, extracted core).

## Cause

- The bench loads beta_ref with error_amp, whose inputs both sat at VREF. Open loop at balance, each draw's offset wound X up slowly, with GATE at 0 V, until the lag ceiling tripped.
- The edge of WAKEB then switched the preset feed, whose four devices hang their gates on IBIAS, and the current into the amplifier's bias input dipped by 15% for about 10 ns (ff sample 9, 975.2 us, the deck rerun with its waveforms written out).
- The bench takes the start as the last time the bias leaves its 10% band, so that 10 ns dip read as a start 554 us late. The core current itself never moved.
- In the regulator the loop holds X near its operating level and the ceiling trips only in a dropout, so this is a state of the bench's load, not of the reference.

## Fix

FB in the bench sits 20 mV over VREF through 10 kOhm, well past the pair's offset and short of starving an input device. X then rests low and no node of the amplifier switches during the run. The rerun of the startup bench over 30 samples at each corner (`signoff sim review/mismatch.toml startup --corner tt,ss,ff --samples 30`) gives a worst start of 0.80, 0.89 and 0.74 us at tt, ss and ff, and a bias of 0.328 to 0.738 uA against the 0.32 to 0.74 uA window.

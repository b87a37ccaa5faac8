# Floating pair split under mismatch

The first `make mismatch` run, on the extracted core at tt, gave a phase margin of 30.0 degrees at 10 uA in one of 30 samples and 45.3 degrees in another, against the 45 degree limit. The crossover at 10 uA spread from 194 to 560 kHz around a nominal 341 kHz. At 1 mA every sample kept at least 59.4 degrees.

## Cause

We reran the 30 tt samples on the schematic, where the worst margin was 33.1 degrees, and read the class-AB operating point of each.

- The crossover follows the floating pair's split. In the worst sample xfn carried 0.46 uA and xfp 0.12 uA, against about 0.25 uA each nominally, and the idle rose from 5.3 to 9.3 uA.
- xfp's source is P, the gate of the source device. P follows X with a gain of about 1 + gm_fn/gm_fp, so a starved xfp lets P swing several times as far as X. In the worst extracted sample, at 10 kHz, P moved 4.8 times as far as X and GATE 91 times, against 1.7 and 39 times nominally, and the crossover rose by 64%.
- The split is set by the two translinear loops, whose devices include the smallest in the amplifier (xfn and xrepn at 0.5 um2, xrepfn at 1 um2).

## Attempts

| Attempt | Change | Worst of 30 at tt, 10 uA (schematic) |
|---|---|---|
| none | xfn W 1 L 0.5, xrepfn W 2 L 0.5 | 33.1 degrees, crossover 243 to 821 kHz |
| 1 | four times the area at the same W/L, xfn W 2 L 1, xrepfn W 4 L 1 | 37.7 degrees, crossover 257 to 774 kHz |
| 2 | xfn at a quarter of its replica's W/L, xfn W 1 L 2, xrepfn W 4 L 2 | 69.9 degrees, crossover 170 to 414 kHz |

Attempt 2 moves most of the floating current into xfp (0.31 against 0.19 uA at 10 uA), so no likely draw starves it, and the larger devices match better. It lowers the idle at 10 uA from 5.3 to 4.1 uA and the nominal crossover at 10 uA from 352 to 221 kHz at tt. The undershoot hardly moves, since the class-AB stage's exponential sink sets it: 39.6 mV at ss on the schematic, and 60.9 mV for the worst of the 8 samples of the undershoot_mismatch row. We keep attempt 2. The rows on the extracted core and the 30-sample record are in the datasheet and the design review.

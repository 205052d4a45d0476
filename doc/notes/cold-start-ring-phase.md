# Cold start from any phase of the ring

## What failed

The lock rows ran eight seeds at N = 12, 16 and 20 from one start of the ring. The seeds change only device noise and reference jitter, which move the ring's phase at the start of acquisition by well under a nanosecond, so every seed took the same path. The ring's phase against the reference when acquisition starts is set by about 10 us of bias start and band search, and a 0.1% change in the ring's mean frequency over that time moves it by half a reference period.

The model now starts the ring with a fraction of the divider's first count already run (`ring_start_phase`, 0 to 1), and the lock rows sweep 40 such phases with eight seeds each at every N from 12 to 20. On the block files in tests/cases (bench model, 22 December, 04:46 to 04:51 UTC) and the logic as it stood, `pll_model rows --only lock` gave:

| Corner | Worst lock flag | Where |
|---|---|---|
| tt | 49.13 us | N = 14, 50 of 320 runs over 20 us; N = 12, 56 runs at 20.21 us |
| ss_hot | 31.47 us | N = 16, 12 of 320 runs |
| ff_cold | 20.29 us | N = 12 and 15, 105 and 78 of 320 runs |

## Cause

Traced cycle by cycle at tt, N = 14, phase 0.5, seed 602. Band search keeps band 17, where the lock code is about 98, 30 codes below the 128 that acquisition starts from. At gear 9 the proportional step is 62 codes, about 2.4 ns of divided phase a cycle, and the filter's lag lets the phase run on for three to four cycles after each decision, so the limit cycle spans the whole reference period. Each time the phase crosses half a period the detector's decision wraps to the other sign, and the decisions then follow the limit cycle instead of the frequency error. In this run the integral climbed from 128 to 152, away from the lock code, the gears shrank around it, tracking at gear 2 could not cover 54 codes, and lock_detect gave up after four miscounted windows. Band search and acquisition ran three times before lock, at 49.13 us. The ss_hot case (band 27, lock code about 168) is the same in the other direction. The misses near 20.3 us at ff_cold and at tt, N = 12, are a bias start or band search one window longer at some phases, which the 1.1 us margin of the old figure did not cover.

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

## Fix

During acquisition the divider's count now extends the detector's range by whole cycles (rtl/cycle_slip.sv). The count is compared with one edge a reference cycle, and while it runs ahead the loop filter sees early, while it runs behind, late, until the slipped cycles are made up, as a phase-frequency detector would. The integral then moves toward the lock code from any start phase. The count runs two cycles behind the detector, so the comparison starts two cycles into acquisition, and a cycle slipped with the integral at its rail is forgotten, because at the edge of the tuning range the ring cannot make it up in any reasonable time. Lock detection now runs from gear 6 of the ladder, so its two windows end as tracking begins instead of 128 cycles into it.

Each change was Verilated from a copy of rtl/ and run through the lock rows' sweep on the block files (40 phases, eight seeds, N = 12 to 20) and through a sweep of the ring's frequency from -6% to +6% in 0.5% steps at N = 12, 14, 16, 18 and 20 with 20 phases, which moves every lock code across the whole residual that the bank's steps leave. Worst lock flag, over 20 us or not locked within 400 us:

| Logic | tt | ss_hot | ff_cold | Frequency sweep |
|---|---|---|---|---|
| as it stood | 49.13 | 31.47 | 20.29 | 35.3 (tt), 86.3 (ff_cold) |
| extension, registered, from the first cycle of acquisition | 20.21 | 17.57 | 20.29 | not run |
| the same, 16 cycles a gear | 33.33 | 300.75 | 19.33 | not run |
| extension from the third cycle | 20.21 | 16.37 | 20.29 | 21.57 (tt), 21.65 (ff_cold) |
| and lock detection from gear 4 | 18.93 | 16.37 | 19.01 | 20.29 (tt), 20.37 (ff_cold) |
| and lock detection from gear 6 | 17.65 | 16.37 | 17.73 | 19.09, but 103 us at ss_hot, N = 20, ring 2.5% slow |
| and the cycle forgotten at the integral's rail (kept) | 17.65 | 16.37 | 17.73 | 19.09, but 53.4 us at ss_hot, N = 20, ring 2.0% slow, in 1 of 2500 runs |

Also tried and dropped: a gear held while cycles slip (24 cycles a gear met the rows but took 122 us at ss_hot, N = 20, ring 2.5% slow), 64 cycles at gear 9 and 16 at the others (57 us at ss_hot), a memory of one slip released when the detector agreed (34 to 143 us at every corner), and a cycle forgotten whenever the code sits at a rail (89 us at ff_cold, N = 12, ring 4% fast, where gear 9's step rails the code at every decision). The remaining miss of the frequency sweep is band 31 at ss_hot with the lock code at 245 to 250 of 255, the thin range of the top band that signoff/pending lists as ss_hot_top_band and band_margin.

With the fix, `pll_model rows --seeds 8 --jitter` on the same block files gives lock_us 17.65, 16.37 and 17.73 us at tt, ss_hot and ff_cold, with no loss in the 25.6 us after any lock flag. The other rows moved with the noise sequence that a different lock time gives (before and after: gain_settling 1091/1200/1004 and 1014/1200/1200 us, freeze_return 13.58/1.11/4.05 and 13.54/0.26/5.85%, single_tap_bias at ss_hot 0.823 and 0.809, jitter at tt 16.17 and 16.05 ps); every row met before is met after. The drift relock takes 9.98, 9.98 and 8.62 us instead of 12.54, 12.54 and 11.18 us.

The logic bench fails 7 of 58 checks before and after at its own seed, but not the same ones. freeze_step_10pct_ff_cold, lock_never_comes_fast_tt, converged_flag_from_1.5_ss_hot and relock_new_n_16_to_20_ss_hot now pass, and the three failed_calibration checks at tt and relock_new_n_20_to_16_ss_hot now fail. Run with the bench's loop seed set to 1 to 8 on both logics, the failures over the eight runs fall from 58 to 37: failed_calibration 6 of 8 to 2 of 8, freeze_step_10pct_ff_cold 8 to 0, lock_never_comes_fast_tt 6 to 2, while lock_never_comes_slow_tt rose from 0 to 3 and relock_new_n_20_to_16_ss_hot from 0 to 2. Both lock_never_comes cases fail when their fixed 200 us read falls inside a band search, and the relock and calibration cases on the estimator's wander, so at one seed each reads the noise sequence more than the logic. The bring-up case calibration_fails, listed as a miss, now passes at its own seed and was taken off the list.

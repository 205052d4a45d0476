# Loop model: cold start misses 20 us

After reset the sequencer starts the bias (64 cycles), searches the band (about 270 cycles with the code held at 128), runs the eight acquisition gears (128 cycles) and then tracks at gear 0 until lock_detect sees two good 64-cycle windows. The loop enters tracking 8.0 to 9.4 us after reset release, so the earliest lock is about 12 us. Before the estimator runs, g is g preset (1.0), so the tracking steps are beta/g = 0.12 codes and alpha/g = 0.0037 codes.

## What failed

Model rows, 1-code quantizer step, pll_ctrl as it stands, eight seeds at each N:

| Blocks file | lock_us_n12 | lock_us_n16 | lock_us_n20 | losses in 25.6 us after lock |
|---|---|---|---|---|
| tt, bench model 15:51 (with the noise keys) | 150.13 | 477.81 | 1689.97 | 24 of 24 runs |
| tt, the same without its noise keys | 24.69 | 13.17 | 19.57 | 0 |
| ss_hot, bench model 15:59 (no noise keys) | 13.17 | 15.73 | 25.89 | 0 |

## Causes

Three, found by following runs cycle by cycle (phase error, code, integral, sign sum, lock flag).

With the tt noise keys, the tuning path's frequency noise (the design review's finding A1) gives about 15 ps of accumulated jitter in every reference cycle, while a tracking step at g = 1 moves the divided phase by 3 ps a cycle (0.12 codes at 24.6 ps a code). The loop cannot follow. At N = 16, seed 1, the phase error wandered between -1330 and +1690 ps and the 64-cycle sign sum sat at +64 or -64 for hundreds of cycles, so two good windows came only by chance. G in that state is about 0.03 against g = 1, and the estimator, which starts 2048 cycles after lock, never runs because lock is lost first.

Without device noise at tt, N = 12, the gears left the integral 0.39 codes above the lock code (123.33 against 122.94), more than the 0.12-code proportional step. The phase ran to -1.2 ns and the integral had to slew back at 0.0037 codes a cycle, which took about eight windows.

At ss_hot, N = 20, the lock code is 127.96, on the major carry. The file's dac_bit_v makes bit 7 0.07 LSB smaller than bits 0 to 6 together, so the step from 127 to 128 is -0.07 LSB and the modulator's dither between them moves the frequency by nothing. The loop has a dead zone of one code at its lock point, the phase wanders by 30 to 60 ps, and lock took 10.5 to 25.9 us by seed.

## Changes tried

Each was Verilated from a copy of rtl/ in the build folder and run through the same rows (lock_us, worst of eight seeds and three N):

| Change | tt with noise keys | tt without | ss_hot | Side effect |
|---|---|---|---|---|
| g preset reset 0.125 instead of 1.0 | 17.01 | 13.17 | 11.89 | the estimator sets failed from 0.125 at the quiet corners and g stays at the preset |
| GearCycles 32 instead of 16 | 453.5 | 14.5 | 33.6 | |
| tracking entered at gear 2 and held there until the lock flag, then gear 0 | 164.85 | 12.53 | 13.73 | no loss in 25.6 us after lock; bandwidths 1.55 to 1.94 MHz against 1.61 to 2.02 MHz unchanged (the same seeds, shifted in time) |

The last change is two lines in the sequencer (leave Acquire when gear reaches 3 instead of 1, and clear gear when lock rises in Track). Its 0.48-code proportional step spans both the gears' residual and the carry's dead zone, and it meets 20 us at both quiet files. No change in the logic makes the loop follow the tt noise keys with the estimator intact, since a pre-estimator gain large enough for 15 ps a cycle is about twenty times too large at the quiet corners. That miss stays with the tuning path's noise.

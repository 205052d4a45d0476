# Loop model: one quantizer step for training and tracking

The modulator's step serves the estimator's training and the loop's tracking alike, so it is chosen on the settling, accuracy, bandwidth and jitter rows together. We ran every row of the model at both candidate steps (`pll_model rows --quantizer 0` and `--quantizer 1`) with pll_ctrl as it stood and the provisional tt blocks file built from the datasheet's figures (band 27 at code 139.1 for 1000 MHz, about 1.03 MHz a code, poles at 8.2 and 16.4 MHz), without device noise. No blocks file from the block benches existed yet, so these are model figures on provisional parameters.

| Figure (model, provisional tt) | 1 code | 2 codes | Limit |
|---|---|---|---|
| bw_1ps_mhz | 1.77 | 1.26 | 1.6 to 2.4 |
| bw_2ps_mhz | 1.72 | 1.51 | 1.6 to 2.4 |
| g/G at 1 ps, 2 ps | 1.22, 1.10 | 1.39, 1.29 | within 10% |
| detector input, rms | 3.4 ps | 5.6 ps | |
| g settling to within 10% of G | never, 8 seeds of 8 | never, 8 seeds of 8 | 400 us |
| g settling to its own final value, worst of 8 seeds, from 1.0, 0.6 G, 1.5 G | 323, 312, 233 us | 161, 303, 282 us | |
| freeze test | lock lost near the end of the ramp | drift +18.1%, return 35.8% | return 10% |
| jitter_ps | not measured | not measured | 15 ps |

At 2 codes the estimator converges about as fast but to a value 29 to 39% above G, so the bandwidth falls short of 1.6 MHz at both reference jitters. The cause is in the note on g against G at a coarse step: the estimator reads the detector's gain for its own bounded dither, which at 2 codes is most of the detector's input. At 1 code both bandwidths are met, the error against G is smaller, and the error there comes from the same cause. Neither step meets gain_estimate or gain_settling in this condition, because the bias stays above 10% at 1 ps even at 1 code. The freeze test at 1 code loses lock through the lock detector's sum while the integral follows the supply ramp (the note on lock dropped by the detector sum), which is a matter for the lock detector rather than the step.

The jitter row could not be compared. With the tt noise keys, and again with the tuning path's noise taken a hundred times lower, the loop did not hold its lock flag through a measurement window at either step (the note on lock dropped by the detector sum).

We therefore choose 1 code: the quantizer step's reset value (STEP_RESET in pll_ctrl) should be 0. The choice should be run again once the block benches' blocks files with their noise keys exist, because more noise at the detector makes the dither a smaller share and the bias smaller at both steps.

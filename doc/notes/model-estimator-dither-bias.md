# Loop model: g against G at a coarse quantizer step

## What failed

With pll_ctrl in the event-driven model at tt (the provisional blocks file, no device noise, white reference jitter), the converged eight-tap g read high against G = N*KT*2p(0), with p(0) the measured density of the detector's input at zero:

| Quantizer step | 2 ps reference jitter | 1 ps reference jitter |
|---|---|---|
| 1 code | g/G 1.10 | g/G 1.22 |
| 2 codes | g/G 1.29 | g/G 1.39 |

The first estimator read 1.11 to 1.20 G at 2 codes in its discrete-time loop. The bandwidth follows the error, since the loop's gain is G/g: 1.72 and 1.77 MHz at 1 code, 1.51 and 1.26 MHz at 2 codes (2 and 1 ps), where the linearised loop gives 2.0 MHz at g = G. Repeated runs while the logic was changing moved these bandwidths by up to 0.2 MHz.

## Cause

The estimator learns the detector's response to its own training signal, the modulator's dither, while the loop's bandwidth is set by the detector's small-signal gain 2p(0). For a Gaussian detector input the two are the same. The dither is bounded (the first difference of a uniform quantization error, smoothed by the RC filter), and at a coarse step it is most of what the detector sees: 5.0 of 5.6 ps rms at 2 codes, 2.5 of 3.4 ps at 1 code. The slope of the detector's mean output against a bounded dither is steeper than 2p(0) of the whole input. For a uniform dither and nothing else the ratio is 1.5, since E|m|/E[m^2] = 1.5/a against 2p(0) = 1/a. The bounded dither also flattens the top of the input's distribution: at 2 codes the measured density at zero was 10% under the Gaussian value (0.128 against 0.141 per ps).

We checked the mechanism in the model by following the modulator's share of the detector input (a second RC filter and ring integration driven by the code less the word). The regression of the detector's sign on that share, times N*KT, read 5.1 to 5.2 at 1 code against g of 5.0 to 5.2 and G of 4.6 in six windows of 500 us, so it accounts for the whole bias there. At 2 codes it read 2.9 to 3.1 against g of 3.4 and G of 2.7, about half of the bias, and we did not trace the rest. The rows print this regression as kbpd_dither_slope_per_ps beside the measured and Gaussian Kbpd.

The bias grows with the dither's share of the detector input: it is larger at 2 codes than at 1, larger at 1 ps than at 2 ps, and smaller when the ring and tuning path add noise of their own. With the ring's noise from the tt noise run and the tuning path's taken a hundred times lower, the detector input grew to 10 to 11 ps rms and g read 0.98 to 1.26 G at 2 codes in 100 us windows, with the regression close to g. The estimator test's discrete-time loop, with 1.5 ps a cycle of ring jitter, reads 1.01 to 1.05 G at 1 code and 1.10 at 2. The bias also moves with the operating point: in the freeze test at 2 codes g/G was 1.28 before the ramp and 1.10 after calibration was restored at 1.71 V (G from the ring's N*KT where it then ran), so the bandwidth rose from 1.33 to 1.81 MHz and freeze_return read 36%.

## Fix

The bias is not removed. Measuring G with the Gaussian formula instead of the density only hides part of it, and the bandwidth, which is what the loop sees, stays short. The quantizer step is chosen at 1 code (the quantizer-step note), where the bias is smallest. A correction needs a change in the logic, for example a loop coefficient that allows for the ratio, and is not made here.

# Loop model: the quantizer step and alpha on the redrawn VCO

The redrawn VCO's fine range is about 19% of the frequency a band, against 36% before, so N·KT at N = 16 fell from 28.9 to 13.3 ps at tt. The estimator's training signal and the modulator's jitter both scale with the step in picoseconds, so we ran the model's rows at a 1-code and a 2-code step on the block files that bench model wrote on the redrawn cell (runs of `pll_model rows --seeds 8` with `--quantizer 0` and `1`, jitter at tt only, 22 December 04:05 to 04:20 UTC).

| Row | tt, 1 code | tt, 2 codes | ff_cold, 1 code | ff_cold, 2 codes |
|---|---|---|---|---|
| step at N = 16 (ps) | 13.3 | 26.6 | | |
| gain_settling (us) | 1200 | 808 | 1015 | 764 |
| gain_estimate (%) | 1.24 | 3.63 | 1.12 | 9.47 |
| bandwidth, 1 ps and 2 ps (MHz) | 1.994, 2.032 | 1.902, 1.865 | 1.878, 1.867 | 1.659, 1.702 |
| single_tap_bias | 0.669 | 0.744 | 0.543 | 0.625 |
| jitter (ps, estimate) | 8.14 | 8.53 | | |

The 2-code step settles about a third faster but still misses 400 us at both corners, and it brings back the bias that the first estimator showed at 2 codes: at ff_cold g reads 9.5% off G and the bandwidth falls to 1.66 MHz, both at the edge of their rows. The step stays at 1 code, and gain_settling stays open.

## Alpha

The tuning path's flicker peaks near the integral path's zero, about 250 kHz with alpha at beta/32. The jitter row at tt on the same block file, with alpha's reset value changed in a copy of the logic (runs of `pll_model rows --only bandwidth,jitter`):

| alpha | bandwidth, 1 ps (MHz) | jitter (ps, estimate) | V-to-I | filter | modulator |
|---|---|---|---|---|---|
| 123 | 1.867 | 8.24 | 4.65 | 3.32 | 1.74 |
| 246 (kept) | 1.994 | 8.14 | 4.46 | 3.41 | 1.74 |
| 492 | 2.191 | 8.42 | 4.37 | 3.54 | 1.73 |

The row moves by about 0.3 ps across a factor of four in alpha, so alpha stays at 246.

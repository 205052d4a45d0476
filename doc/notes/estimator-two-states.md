# At tt the estimator holds g 16% above G for half a second after calibration

## What failed

Model runs (pll_model rows --jitter) on the block files of this release in tests/cases, with the ring
read through the smooth table (model-ring-knots.md), on 21 December:

| Corner | bandwidth 1 ps / 2 ps (MHz) | gain_estimate | freeze before: bandwidth, g/G | freeze restored: bandwidth, g/G | jitter |
|---|---|---|---|---|---|
| tt | 1.469 / 1.446 | 12.0% | 1.446 MHz, 1.160 | 2.103 MHz, 0.979 | 19.7 ps |
| ss_hot | 2.267 / 2.239 | 11.1% | 2.249 MHz, 0.924 | 2.245 MHz, 0.920 | 15.6 ps |
| ff_cold | 1.932 / 1.806 | 6.7% | 1.870 MHz, 1.025 | 1.923 MHz, 1.002 | 18.0 ps |

At tt the same run, at the same supply and temperature, measures 1.45 MHz with g at 1.16 G in the window
that begins 1 ms after the estimator is enabled from its preset (g = 1.0, about 0.7 G), and 2.10 MHz with
g at 0.98 G in the window after the freeze at the lower supply is lifted. Each window is 503 ms long, about
250 times the slowest mode of the taps that design review E1 found (about 2 ms), so neither is a transient.
The run with the chords instead of the smooth table showed the same two states (1.49 MHz at 1.13 G, 2.08
MHz at 0.99 G), and four runs with one filter pole moved by 1 to 4 parts in 10^9 (new noise draws) gave
bandwidth 1.47 to 1.52 MHz and freeze_return 35.8 to 37.9%. The block files of the release before gave
2.07 MHz and g at 1.00 G at tt from the same start.

The rows that follow: bandwidth at tt misses its 1.6 MHz floor, freeze_return at tt reads 45.5% (it
compares the two windows), and the jitter at tt is read with the loop at 1.45 MHz, which leaves more of
the ring's and the tuning path's noise unfollowed (19.7 ps against 15.9 ps at 2.07 MHz). At ss_hot g
settles 8% under G, the bandwidth reads 2.27 MHz and single_tap_bias 0.808 (limit 0.8).

## Cause, as far as it was followed

Not found. The model's prints at tt rule out the mechanism of model-estimator-dither-bias.md, where g
learns the detector's steeper slope against the modulator's bounded dither: here the detector's slope
against the dither (kbpd_dither_slope_per_ps 0.0444 per ps) is under its small-signal gain from the
density at zero (0.0503), which would bias g low, while g reads high. The detector's input is 19.2 ps rms
in the low state against 16.1 ps in the release before at 2.07 MHz, so the state holds itself: a lower
bandwidth leaves more of the ring's noise at the detector and a flatter detector. Why g leaves G by 16% in
that state, and what brings it back after the freeze, was not followed: no run swept the preset, and the
bias was not computed from the loop's spectra.

## Not fixed

The fix belongs in the estimator (a regressor that the detector's noise does not drive, such as the
dither alone, or a gear that reaches the state from above), which changes the logic, its bench and the
flow. It was not attempted in this release. The rows stand in signoff/pending with these figures.

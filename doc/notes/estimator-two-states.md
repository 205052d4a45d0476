# At tt the estimator held g 16% above G after calibration

## What failed

Model runs (pll_model rows --jitter) on the block files of this release in tests/cases, with the ring
read through the smooth table (model-ring-knots.md), on 21 December:

| Corner | bandwidth 1 ps / 2 ps (MHz) | gain_estimate | freeze before: bandwidth, g/G | freeze restored: bandwidth, g/G | jitter |
|---|---|---|---|---|---|
| tt | 1.469 / 1.446 | 12.0% | 1.446 MHz, 1.160 | 2.103 MHz, 0.979 | 19.7 ps |
| ss_hot | 2.267 / 2.239 | 11.1% | 2.249 MHz, 0.924 | 2.245 MHz, 0.920 | 15.6 ps |
| ff_cold | 1.932 / 1.806 | 6.7% | 1.870 MHz, 1.025 | 1.923 MHz, 1.002 | 18.0 ps |

At tt the same run measures 1.45 MHz with g at 1.16 G in the window that begins 1 ms after the estimator
is enabled from its preset (g = 1.0, about 0.7 G) at 1.8 V, and 2.10 MHz with g at 0.98 G in the window after
the freeze is lifted. That second window runs at 1.71 V, where the specification's freeze test leaves the
supply, so the two windows are two supplies and not one. Each window is 503 ms long, about
250 times the slowest mode of the taps that design review E1 found (about 2 ms), so neither is a transient.
The run with the chords instead of the smooth table showed the same two states (1.49 MHz at 1.13 G, 2.08
MHz at 0.99 G), and four runs with one filter pole moved by 1 to 4 parts in 10^9 (new noise draws) gave
bandwidth 1.47 to 1.52 MHz and freeze_return 35.8 to 37.9%. The block files of the release before gave
2.07 MHz and g at 1.00 G at tt from the same start.

The rows that follow: bandwidth at tt misses its 1.6 MHz floor, freeze_return at tt reads 45.5% (it
compares the two windows), and the jitter at tt is read with the loop at 1.45 MHz, which leaves more of
the ring's and the tuning path's noise unfollowed (19.7 ps against 15.9 ps at 2.07 MHz). At ss_hot g
settles 8% under G, the bandwidth reads 2.27 MHz and single_tap_bias 0.808 (limit 0.8).

## Cause

The two states are two lock codes on the model's DAC (design review, section "Review of the drawn VCO and
the model's rows", findings M1 and M2). The model added the DAC's single-bit levels, which put a false step
of 0.75 LSB at 127/128. At 1.8 V the loop locks at N = 16 on code 128.5, on that step, where the
modulator's dither turns into unshaped noise. The detector's input rises to 19.2 ps rms and g reads high. At
1.71 V the lock code leaves the step, and the review found g at 0.997 G and 1.98 MHz with the loop at 1.71 V
from the start.

## Fix

The model now reads the DAC as the table that bench model measures over every code (model-dac-table.md). On
the new tt file (design run of bench model at tt on this release's circuits, extracted pll_vco) the step at
the lock code 128.55 is 1.010 LSB, and the model read:

| Row at tt | Before (CI run on 17ef19a) | With the table |
|---|---|---|
| bandwidth_ref1ps / ref2ps | 1.469 / 1.446 MHz | 2.048 / 2.056 MHz |
| gain_estimate | 12.0% | 1.6% |
| freeze before: bandwidth, g/G | 1.446 MHz, 1.160 | 2.052 MHz, 1.003 |
| freeze restored (1.71 V): bandwidth, g/G | 2.103 MHz, 0.979 | 2.100 MHz, 0.980 |
| freeze_return | 45.5% | 2.3% |
| jitter (estimate) | 19.7 ps | 15.9 ps |

One state is left at tt. The ss_hot and ff_cold figures above are of the old DAC and are superseded by the
runs named in model-dac-table.md.

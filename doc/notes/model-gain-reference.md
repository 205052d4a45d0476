# Loop model: G where the ring runs, the g for 2 MHz and the eight-lag share

## G at the ring

gain_estimate compares g with G = N·KT·Kbpd. The rows used to take N·KT from the blocks file's lock point,
which bench model measures at the target frequency from two adjacent codes. The model's ring runs where its
own loop puts it, and there the slope differs (28.6 against 27.3 ps at tt on the release's files, design
review finding M5). G is now N·KT of the model's ring, read every cycle from the ring's slope at vctrl and
the DAC table's step at the code there, averaged over the window, times Kbpd = 2p(0) of the detector's
input in the same window. This is what the freeze rows already used. The old reference still prints as
G_at_target, with g_error_pct_against_target beside it.

## The fixed g for 2 MHz

g_for_2mhz_ratio is the g that gives a 2.0 MHz bandwidth with the estimator off, as a ratio to the G of the
runs themselves. Two runs of 42 ms with 2 ps of reference jitter hold g at G and then at G times the first
run's bandwidth over 2 MHz, and the two points are joined as a power law. A ratio near 1 says that g = G
gives 2 MHz, so an error of gain_estimate is the estimator's and not the reference's.

## Share of the response within eight lags

The estimator's taps hold the response from the accumulated code to the phase at lags 1 to 8. The code
reaches the filter at the falling edge and holds for one period, so without the filter lags 1 and 2 hold
half of it each. The model computes the share from the corner's two poles with the filter class that the
loop uses, and prints it as response_share_8lags. It needs poles near 8 and 16 MHz (0.99 or more), and at
ss_hot the poles of this release (4.06 and 10.02 MHz) leave 0.952.

## Results

Bench model, design runs at each corner on the circuits of this release (extracted pll_vco, other blocks
schematic):

| Corner | G (ring) | G at target | g/G, 2 ps | g_for_2mhz_ratio | Poles (MHz) | response_share_8lags |
|---|---|---|---|---|---|---|
| tt | 1.548 | 1.614 | 1.009 | 1.018 | 5.27, 12.97 | 0.983 |
| ss_hot | 1.160 | 1.143 | 0.862 | 1.026 | 4.06, 10.02 | 0.952 |
| ff_cold | 1.630 | 1.626 | 1.025 | 0.994 | 6.73, 17.62 | 0.996 |

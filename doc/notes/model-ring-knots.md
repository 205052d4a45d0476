# The ring's gain jumped at a grid point of its table

## What failed

With the block files of this release (bench model on the extracted pll_vco with the output duty's tap
buffers), the model's rows at tt moved far from the release before: bandwidth 1.50 and 1.60 MHz (2.07 and
2.02 before), freeze_return 39.2% (1.3%), jitter 18.4 ps (15.9). Reading the rows' own prints, the loop's
N*KT where the model locks at N = 16, nkt_ps_model_lock_point, was 25.8 ps a code against 28.6 ps from the
bench's lock run (nkt_ps_n16), and 29.3 against 27.5 in the release before: 10% low now, 7% high then.

## Cause

The model took the ring's frequency from its five-point table (codes 0, 64, 128, 192 and 255) by straight
lines, so its gain was the chord of one segment and jumped at every grid point. The tuning curve bends:
in the lock band at tt the chord below code 128 is 8% steeper than the one above. At N = 16 the loop now
locks at code 128.5, just above the grid point, and the release before locked at 124.2, just below it, so
the plant's gain moved by the whole jump though the ring had barely changed.

## Fix

The ring's table is read through a shape-preserving cubic (Fritsch and Butland's weighted harmonic mean of
the two chords at each inner grid point, three-point slopes at the ends), whose slope is continuous
through the grid points; beyond the ends the line of the end slope continues. Two cases in the model's
tests pin it: a bent table with chords of 500 and 250 MHz/V must read 333.3 MHz/V at the grid point from
both sides and 625 MHz/V at the start, and 914.58 MHz halfway along the first segment (the chords read 250
MHz/V above the grid point and 900 MHz halfway).

With the fix, the model's N*KT at its lock point at tt is 27.3 ps a code, 4% under the bench's 28.6, and
22.2 against 22.9 (ss_hot) and 30.6 against 29.7 (ff_cold). The bandwidth rows at tt still miss; see
estimator-two-states.md.

## The modulator's share went flat with it

The model follows the modulator's share of the detector input (for the print kbpd_dither_slope_per_ps)
by summing, each step, the ring's slope times the area of the share's vctrl. With a slope that was
constant within a segment the sum telescoped to a bounded value. With the continuous slope it moves a
little every step, and over a 503 ms window the sum wandered far enough to swamp the share: the print
read 0.0000 at every corner. The model now sums the area alone, which telescopes whatever the slope does,
and turns it into phase with the slope where the ring runs. The print reads 0.0444 per ps at tt again,
and every other figure of the rows at tt is unchanged to the last digit, since the share is only observed.

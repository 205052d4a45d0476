# Gain estimator: truncated instrument biased the taps under drift

## What failed

In the drift case of `make test-estimator` (lock code ramping 16 codes over 30,000 cycles, calibration on), g jumped about 13% upward within the first 5,000 cycles of the ramp, although the loop's own G falls during the ramp. The worst g/G against the G of the ramp window was 1.44.

## Cause

gain_lms cut s to 6 fraction bits and p to 6 fraction bits by truncation. A truncated value carries a mean of minus half its last bit. While the integral path slews, e has a mean of about 0.5 and the high-passed e and X carry slow transients, so p has a mean too. The product of the two means is the same for every tap and is integrated by the tap update, so all taps drift the same way. A floating-point prototype of the same loop and estimator, run outside the repository, showed g falling slowly through the ramp instead, which pointed at the quantization.

## Fix

s, p and the high-passed X are now rounded to nearest before they are stored. In the run after the fix, with the same seed, the drift case read a worst g/G of 1.20 against the ramp's G and 0.92 against the G before the ramp, and the eight-tap cases moved by less than 3%. The remaining gap to the ramp's G is the estimator's averaging time, which the drift case lists as a miss.

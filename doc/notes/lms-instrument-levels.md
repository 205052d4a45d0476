# Gain estimator: a coarse instrument biased and slowed the taps

## What failed

The narrower datapath first used a sign-data form of the tap update, with s cut to five levels (0 under 1/8 code, 1 under 1/2 code, 2 above, with the sign of s). In `make test-estimator` every eight-tap case then read g/G between 0.86 and 0.96 where the 10-bit s had read 1.01 to 1.08, none of them set the converged flag within 160,000 cycles, and the settling case's median went from 168 and 569 us to 1636 and 1940 us. With s in quarters of a code the eight-tap cases read 1.01 to 1.09 again, but the model at ss_hot moved g_error_pct from -11.1% to -14.0%.

The next cut, s in eighths of a code and p in eighths, passed the estimator test and still left g wandering further about G in the model. We ran 48 settling runs at tt (binary DAC), 16 seeds each from g = 1.0, 0.6 G and 1.5 G, and took the rms of g/G - 1 from 400 to 1200 us after enable:

| p | s | rms of g/G - 1 | runs inside 10% throughout |
|---|---|---|---|
| 6 fraction bits | 6 fraction bits | 9.8% (12.1% on seeds 301 to 316) | 8 of 48 (5 of 48) |
| 3 fraction bits | 6 fraction bits | 12.4% | 3 of 48 |
| 6 fraction bits | 3 fraction bits | 17.8% | 0 of 48 |
| 3 fraction bits | 3 fraction bits | 16.2% | 0 of 48 |

## Cause

The fit is instrumental, so any function of s is a valid instrument only while the detector behaves linearly. A bang-bang detector does not, and each weighting of s measures its own effective gain: the five-level form drops the smallest samples and doubles the largest, so it read a lower gain. We did not trace why s in eighths raises the scatter so much. The s that the model records at tt, ss_hot and ff_cold has the modulator's triangular spread (rms 0.41 code, 23% of samples under 1/8 code), for which eighths should lose under 2% of the correlation.

## Fix

s keeps 6 fraction bits (10 bits, to +-8 codes) and p takes 3 (7 bits, to +-8), so each update product is 7 by 10 bits rather than 10 by 10. The FIR uses 12-bit taps and an 8-bit regressor in eighths of a code, as planned.

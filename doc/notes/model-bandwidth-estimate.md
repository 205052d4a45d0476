# Loop model: the bandwidth read from a noisy cross-spectrum

## What failed

The first bandwidth measurement of the model read 14.4 MHz for the calibrated loop at 1 ps reference jitter and a 2-code quantizer step, and the new bandwidth case of `make test-estimator` passed at 1.76 MHz with beta and alpha both halved, where the linearised loop gives about 0.9 MHz.

## Cause

Two things. The first version looked for the highest frequency at which |H|^2 = |Sxy/Sxx|^2 was still above one half, so a single noisy bin far above the loop's bandwidth set the answer. The second is a bias of the estimate itself: averaged over K segments, |Sxy|^2 carries (Sxx Syy - |Sxy|^2)/K of the output's own noise, which is not correlated with the reference. With 1 ps of reference jitter against the ring's accumulated jitter, the output noise in a bin near 2 MHz is tens of times the reference's, so with a few hundred segments |H|^2 was lifted by 0.1 or more and crossed one half late.

## Fix

`bandwidth_hz` takes that share off every bin, averages |H|^2 over nine bins (about 440 kHz at 48.8 kHz a bin) and returns the first fall under one half going up in frequency. The estimator test's window grew to 2^20 cycles and the model's to 2^18. With these, the estimator test reads 1.93 and 1.97 MHz at 1 and 2 ps (g/G 1.04), against 1.93 MHz from the linearised loop at that g/G, and 0.77 MHz and 3.7 to 3.9 MHz with beta and alpha at half and twice their values, so both bandwidth cases fail there as they must. The measurement's own tests (`make model-test`) check a first-order low-pass at 2 MHz with and without output noise, and a swapped sign.

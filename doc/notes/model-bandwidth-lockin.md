# Loop model: the bandwidth read by a lock-in on reference tones

## What failed

With device noise on the extracted VCO (blocks file of bench model at tt, 02:35 UTC run) the rows printed 0 MHz for both bandwidth rows and 197% for freeze_return, although the loop held lock and g stayed within 5% of G. The transfer at the lowest bins of the cross-spectrum read -0.91 and 0.68 in the two bandwidth runs and 2.46 in the frozen window instead of about +1, and the freeze windows before and after read 0.1 and 0.3 MHz.

## Cause

The old measurement took the transfer from the cross-spectrum of the reference's own random jitter and the output phase. With device noise the loop's output holds about 20 ps rms of its own jitter, and its density near the loop's bandwidth is about 1e-4 ps^2/Hz. That is thousands of times the density of 1 ps of white reference jitter (4e-8 ps^2/Hz), so the coherence is tiny, and 2^18 cycles cannot average the output's own noise out of Sxy. The noise correction in the Welch estimate only removes the bias of |Sxy|^2. It cannot recover a transfer that lies far below the scatter of Sxy itself.

## Method

We now measure the bandwidth as a bench measures a jitter transfer. The reference edges carry a small known phase modulation, a sum of seven sine tones, and the transfer is read at each tone by correlating the output phase with that tone over the whole window (a lock-in). The 1 ps or 2 ps of random reference jitter stays as the operating condition.

| Tone (MHz) | Amplitude (ps) | Purpose |
|---|---|---|
| 0.1 | 2.0 | shows that the loop tracks (H near +1) |
| 1.0 | 0.5 | crossings below 1.41 MHz |
| 1.41 | 1.0 | brackets 1.6 to 2.4 MHz |
| 2.0 | 1.6 | brackets 1.6 to 2.4 MHz |
| 2.83 | 1.4 | brackets 1.6 to 2.4 MHz |
| 4.0 | 0.5 | crossings above 2.83 MHz |
| 5.66 | 0.5 | crossings above 4 MHz |

Every tone sits on an exact bin of the window, so the tones and the output's mean and slow wander do not leak into one another. The output record is taken against the modulated reference edges, so the rows add the shift back to read the output against the reference's own edges. The -3 dB point is where |H|^2 first falls under one half going up, interpolated linearly in dB against log frequency between the two tones on either side. On first-order and second-order responses with up to 3.3 dB of peaking, that interpolation is within 1.5% at tones a factor of 1.41 apart, where interpolating |H|^2 itself is up to 3.4% off. Each tone's error comes from the output's noise density at that tone, which is Syy - |Sxy|^2/Sxx of 1024-sample segments, and the rows print the bandwidth's standard error from the two tones around the crossing. The lowest tone must read a real part between 0.7 and 1.3, else the row prints 0 with a note, as before. With no crossing up to 5.66 MHz the row prints 5.66 MHz with a note.

The modulation enters through the loop's reference-step hook, which the rows set anew every cycle from lock on. The bandwidth rows use windows of 2^22 cycles (84 ms). The freeze windows are 2^23 cycles (168 ms), because freeze_return compares two readings against a 10% limit. Each window is recorded and measured in chunks of 2^20 cycles, and the tones sit on bins of the chunk, so they repeat exactly every chunk and the mean of the chunks' transfers is the whole window's. That keeps the model's peak memory at 118 MB, where whole windows took 660 MB.

## Why the stimulus leaves the loop's gain alone

A bang-bang detector is linearised by the jitter at its input, which is about 21 ps rms here, and the tones reach it through 1 - H. Their sum there is 2.5 ps rms (printed as bw_stimulus_at_detector_ps), which adds about 1.4% to the detector's input variance. Because the detector's input density is more peaked than a Gaussian's (0.0445 against 0.037 per ps), its gain falls about twice as much as a Gaussian would predict. We compared the same five seeds at 2 ps with and without the tones, with a scratch program on the model library that repeats the bandwidth row's run (calibrated loop at N = 16, converged 1 ms, one 2^22-cycle window, tt blocks above):

| | without tones | with tones | change |
|---|---|---|---|
| detector gain (per ps), mean of 5 | 0.04484 | 0.04415 | -1.5% (every seed lower, 0.7 to 1.9%) |
| g, mean of 5 | 1.016 | 0.997 | -1.8% |
| g/G, mean of 5 | 0.998 | 0.995 | -0.3% (seed scatter 1.6%) |
| detector input sigma (ps) | 21.13 | 21.13 | 0 |

So the tones lower the detector's gain by 1.5%, and the estimator follows it, so g/G and with it the calibrated bandwidth stay where they were. Larger tones would shrink the error in proportion, but the gain shift grows with their square. The rows print the 2 ps run's detector gain and g without the tones at every corner (stimulus_kbpd_shift_pct, stimulus_g_shift_pct). That check uses a single seed, so g's shift there carries g's own wander of a few percent.

## Test

`make model-test` builds synthetic records from the same tones over 2^20 samples, passes them through a known filter and adds white noise of 8 rms and a slow wander of 10 rms, both far above every tone. The discrete filter's own -3 dB point is the answer. A first-order low-pass at 2 MHz, second-order loop responses at 2.24 and 1.63 MHz with 2.1 and 3.3 dB of peaking, and a first-order low-pass at 1.1 MHz all read within 3%, and one at 4.4 MHz reads within 10% on the weak upper tones. A swapped sign, an output read against the modulated reference (H - 1) and an output without the stimulus's response each fail as no tracking and print 0. A NaN, unequal lengths, a record whose length puts the tones off their bins, a stimulus with a tone missing and a short record each fail. The error of |H| at 2 MHz matches the white noise's own to within 20%, and the tone order does not change the answer.

## Figures

Model, tt, extracted VCO with device noise, blocks file of bench model at tt (02:35 UTC run), `pll_model rows --seeds 8 --jitter`, one core.

| Row | Cross-spectrum, 2^18 cycles | Lock-in |
|---|---|---|
| bandwidth_ref1ps (MHz) | 0 (lowest bins -0.91) | 2.080 (standard error 0.032) |
| bandwidth_ref2ps (MHz) | 0 (lowest bins 0.68) | 2.033 (standard error 0.040) |
| freeze_return (%) | 197.4 | 0.29 (2.102 before, 2.108 restored) |
| freeze_drift (%) | -100 | -27.6 (1.521 frozen, g/G 1.204) |
| gain_estimate (%) | 4.23 | 1.05 |
| stimulus at the detector (ps rms) | | 2.54 |
| detector gain and g with the tones, same seed | | -1.7% and -2.3% |
| wall time of `pll_model rows`, one core (s) | 29 | 151 |
| peak memory (MB) | 107 | 118 |

The other rows do not use the tones and kept their figures. gain_estimate moved because its g and G are now means over 84 ms instead of 5.2 ms, and the tones lower both by about the same share. A freeze window of 168 ms also averages over any slow return after the clear, so freeze_return says little about the first milliseconds after it, and freeze_g_over_G_restored has the same limitation.

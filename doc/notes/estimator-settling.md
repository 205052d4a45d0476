# Gain estimator: settling within 400 us

The estimator stays in its eight-tap form with one gear ladder on the update and a 1-code quantizer step for training and tracking. The step size is 2^-7 for the first 8192 cycles after enable and halves each time the training age doubles, down to 2^-11 from 65,536 cycles on. A code is N·KT at N = 16 from the block files, so the step is 28.6 ps at tt, 22.9 ps at ss_hot and 29.7 ps at ff_cold. With this choice the model prints 15.56 ps of jitter at tt, of which the modulator's share is 2.75 ps.

None of the forms we ran meets gain_settling. The worst seed never stays within 10% of G in the 1200 us run at any corner, so the row still reads 1200 us.

## Candidates

Every figure is from the model (`pll_model rows --only settling`, 8 seeds from g = 1.0, 0.6 G and 1.5 G) on the block files in tests/cases. The tt runs use a copy of blocks_tt.txt whose DAC bits are exactly binary, because the file's single-bit levels put a false step at 127/128 where the tt loop locks. Each cell gives the runs (of 24) that stay within 10% of G from 400 us on, then the runs that never stay within 10% in 1200 us.

| Form | Step | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| first estimator (15x13 FIR, 10-bit s, ladder 2^-6 to 2^-10) | 1 code | 0, 9 never | 1, 17 never | 3, 8 never |
| narrow datapath, ladder 2^-6 to 2^-10 | 1 code | 2, 15 never | 1, 12 never | 3, 6 never |
| narrow datapath, ladder 2^-5 to 2^-10 from 4096 cycles | 1 code | 2, 15 never | 0, 19 never | 1, 3 never |
| narrow datapath, ladder 2^-7 to 2^-11 (chosen) | 1 code | 5, 14 never | 5, 14 never | 7, 7 never |
| narrow datapath, ladder 2^-8 to 2^-12 | 1 code | 0, 23 never | 1, 21 never | 0, 16 never |
| narrow datapath, ladder 2^-6 to 2^-10 | 2 codes | 0, 3 never | 0, 14 never | 0, 6 never |
| two-rate form (below) | 1 code | 0, 24 never | 0, 23 never | 0, 24 never |

A second measure separates the ladders better, because it does not hang on one late excursion. Over 48 runs a corner (16 seeds from each start, a scratch program on the model's library outside the repository) we took the rms of g/G - 1 from 400 to 1200 us and counted the runs that stayed inside 10% throughout:

| Ladder | tt | ss_hot | ff_cold |
|---|---|---|---|
| 2^-6 to 2^-10 | 12.4%, 3 of 48 | 21.5%, 1 of 48 | 9.9%, 4 of 48 |
| 2^-7 to 2^-11 | 13.7%, 12 of 48 | 16.1%, 4 of 48 | 9.1%, 20 of 48 |

In the estimator test's discrete-time loop, which has less noise at the detector, the lower ladder slows the approach from 1.5 G (median 1490 us against 283 us over 8 seeds), so the choice rests on the model's corners. The mean of g/G - 1 over the same windows was -8.4% at tt, -10.9% at ss_hot and +1.3% at ff_cold with the chosen ladder, so at tt and ss_hot the bias of gain_estimate takes most of the 10% before any scatter.

At 2 codes (57.2 ps at tt) the model prints 15.81 ps of jitter at tt with a modulator share of 5.00 ps, and no run settled by 400 us at any corner, because g learns the detector's steeper response to its own dither at a coarse step (the note on g against G at a coarse step).

## The two-rate form

We built a two-rate form in the logic: the taps learnt the response's shape with a mean-free update that leaves g alone, and a common gain scaled every tap by 2^-8 once a block, by the sign of p correlated with s weighted by the preset shape, the block doubling with each gear from 32 cycles. It was built on the first narrow cut, with s in eighths of a code. g settled to its own final value within 326 to 585 us at every corner, against 760 to 1200 us for the eight-tap forms, but it approached G far too slowly: at tt, seed 201 from 1.5 G, g/G read 1.49 at 40 us, 1.24 at 400 us and 1.19 at 1200 us. From the rate of that descent the block's sign came out right in only about 55% of the blocks, so p carries little about the gain however few parameters share it. Its fixed weights also bias the gain until the shape is learnt. The taps over G at ss_hot and ff_cold differ enough (0.013 0.172 0.261 0.214 0.155 0.101 0.061 0.029 against 0.043 0.374 0.372 0.208 0.099 0.035 0.017 0.005 in the one-tap rows) that a gain fitted along a fixed mean shape would be 18 to 25% off at either corner. We estimated this last figure by hand with an idealised instrument correlation, a tridiagonal (2, -1). A fast gain that is blind to the shape needs about 50/60 of the eight-tap form's variance, so it gains little. The form was not kept.

## What is left

Settling within 400 us needs more training energy in picoseconds, or a smaller bias, before any form of the update can meet it. A coarser step buys the first at 2.2 ps of modulator jitter at tt and brings its own bias. The converged flag is still judged after the last gear on four windows of 4096 cycles, shorter than the tap sum's slowest mode at 2^-11 (about 4 ms). A flag over windows that long needs a threshold that g's wander at the final gear allows, and we did not choose one.

# Gain estimator: settling within 400 us

The estimator stays in its eight-tap form with one gear ladder on the update and a 1-code quantizer step for training and tracking. The step size is 2^-7 for the first 8192 cycles after enable and halves each time the training age doubles, down to 2^-11 from 65,536 cycles on. A code is N·KT at N = 16 from the block files, so the step is 28.6 ps at tt, 22.9 ps at ss_hot and 29.7 ps at ff_cold. With this choice the model prints 15.56 ps of jitter at tt, of which the modulator's share is 2.75 ps.

None of the forms we ran meets gain_settling. The worst seed never stays within 10% of G in the 1200 us run at any corner, so the row still reads 1200 us.

## Candidates

Every figure is from the model (`pll_model rows --only settling`, 8 seeds from g = 1.0, 0.6 G and 1.5 G) on the block files in tests/cases. The tt runs use a copy of blocks_tt.txt whose DAC bits are exactly binary, because the file's single-bit levels put a false step at 127/128 where the tt loop locks. Each cell gives the runs (of 24) that stay within 10% of G from 400 us on, then the runs that never stay within 10% in 1200 us. The rows marked DAC table files come from the later block files, which carry the DAC's measured table, read as they stand at every corner, so they compare with each other and not with the rows above them.

| Form | Step | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| first estimator (15x13 FIR, 10-bit s, ladder 2^-6 to 2^-10) | 1 code | 0, 9 never | 1, 17 never | 3, 8 never |
| narrow datapath, ladder 2^-6 to 2^-10 | 1 code | 2, 15 never | 1, 12 never | 3, 6 never |
| narrow datapath, ladder 2^-5 to 2^-10 from 4096 cycles | 1 code | 2, 15 never | 0, 19 never | 1, 3 never |
| narrow datapath, ladder 2^-7 to 2^-11 (chosen) | 1 code | 5, 14 never | 5, 14 never | 7, 7 never |
| narrow datapath, ladder 2^-8 to 2^-12 | 1 code | 0, 23 never | 1, 21 never | 0, 16 never |
| narrow datapath, ladder 2^-6 to 2^-10 | 2 codes | 0, 3 never | 0, 14 never | 0, 6 never |
| two-rate form (below) | 1 code | 0, 24 never | 0, 23 never | 0, 24 never |
| narrow datapath, ladder 2^-7 to 2^-11 (chosen), DAC table files | 1 code | 6, 7 never | 1, 20 never | 11, 5 never |
| shaped two-rate form (below), DAC table files | 1 code | 7, 11 never | 0, 24 never | 20, 0 never |
| shaped two-rate form, tap step 2^-11, DAC table files | 1 code | 7, 6 never | 0, 22 never | 12, 1 never |

A second measure separates the ladders better, because it does not hang on one late excursion. Over 48 runs a corner (16 seeds from each start, a scratch program on the model's library outside the repository) we took the rms of g/G - 1 from 400 to 1200 us and counted the runs that stayed inside 10% throughout:

| Ladder | tt | ss_hot | ff_cold |
|---|---|---|---|
| 2^-6 to 2^-10 | 12.4%, 3 of 48 | 21.5%, 1 of 48 | 9.9%, 4 of 48 |
| 2^-7 to 2^-11 | 13.7%, 12 of 48 | 16.1%, 4 of 48 | 9.1%, 20 of 48 |

In the estimator test's discrete-time loop, which has less noise at the detector, the lower ladder slows the approach from 1.5 G (median 1490 us against 283 us over 8 seeds), so the choice rests on the model's corners. The mean of g/G - 1 over the same windows was -8.4% at tt, -10.9% at ss_hot and +1.3% at ff_cold with the chosen ladder, so at tt and ss_hot the bias of gain_estimate takes most of the 10% before any scatter.

At 2 codes (57.2 ps at tt) the model prints 15.81 ps of jitter at tt with a modulator share of 5.00 ps, and no run settled by 400 us at any corner, because g learns the detector's steeper response to its own dither at a coarse step (the note on g against G at a coarse step).

## The two-rate form

We built a two-rate form in the logic: the taps learnt the response's shape with a mean-free update that leaves g alone, and a common gain scaled every tap by 2^-8 once a block, by the sign of p correlated with s weighted by the preset shape, the block doubling with each gear from 32 cycles. It was built on the first narrow cut, with s in eighths of a code. g settled to its own final value within 326 to 585 us at every corner, against 760 to 1200 us for the eight-tap forms, but it approached G far too slowly: at tt, seed 201 from 1.5 G, g/G read 1.49 at 40 us, 1.24 at 400 us and 1.19 at 1200 us. From the rate of that descent the block's sign came out right in only about 55% of the blocks, so p carries little about the gain however few parameters share it. Its fixed weights also bias the gain until the shape is learnt. The taps over G at ss_hot and ff_cold differ enough (0.013 0.172 0.261 0.214 0.155 0.101 0.061 0.029 against 0.043 0.374 0.372 0.208 0.099 0.035 0.017 0.005 in the one-tap rows) that a gain fitted along a fixed mean shape would be 18 to 25% off at either corner. We estimated this last figure by hand with an idealised instrument correlation, a tridiagonal (2, -1). A fast gain that is blind to the shape needs about 50/60 of the eight-tap form's variance, so it gains little. The form was not kept.

## The shaped two-rate form

The second two-rate form trains the taps fast along two fixed shapes over the eight taps. The first is the mean of the loop's normalised response at tt, ss_hot and ff_cold, in 64ths adding up to one, and also spreads g preset over the taps. The second is the stretch from ss_hot to ff_cold, adding up to zero. Each shape has its own coefficient, corrected by p times s weighted over the taps' lags. We took the weights from the shapes and the inverse of their Gram matrix under an idealised instrument correlation (tridiagonal 2, -1), so that the two coefficients would train apart at the same rate. The fast step runs from 2^-9 down to 2^-13 on the usual age ladder. Every tap also learns on its own at a fixed 2^-14, which is one tap LSB for p times s, so the taps grew to 28 bits with 23 fraction bits. The one-tap build kept the tap-by-tap update on the ladder 2^-7 to 2^-11. We also ran a variant with the tap-by-tap step at 2^-11, the product shifted up by three bits and nothing else changed.

Both variants passed lint, the estimator test (14 passed, the two listed misses, 0 mismatches in the bit-true check) and the RTL benches (273 passed, 0 failed, no unknown output after reset). In the estimator test's discrete-time loop it settled much faster than the chosen form (8 seeds from each preset, settling case of the estimator test):

| Form | From 0.58 G, median and worst | From 1.48 G, median and worst |
|---|---|---|
| chosen | 315 us, 451 us | 1490 us, one seed never |
| shaped | 165 us, 207 us | 231 us, 404 us |
| shaped, tap step 2^-11 | 205 us, 272 us | 391 us, 694 us |

The model's corners tell a different story. Each form was built with `make model` in its own tree, the chosen form from the committed logic. Every run was `pll_model rows --blocks FILE --seeds 8 --only settling`, single-threaded, on tests/cases/blocks_tt.txt, blocks_ss_hot.txt and blocks_ff_cold.txt as they stand with the DAC table. The settling runs use the rows' own seeds (201 to 208 from each start), and gain_estimate's figure (g_error_pct) comes from the bandwidth runs of the same command. All figures are from the model.

| Corner | Form | Within 10% from 400 us | Never within 10% | Worst settling | gain_estimate |
|---|---|---|---|---|---|
| tt | chosen | 6 of 24 | 7 | 1200 us | 0.11% |
| tt | shaped | 7 of 24 | 11 | 1200 us | 3.68% |
| tt | shaped, tap step 2^-11 | 7 of 24 | 6 | 1200 us | 1.59% |
| ss_hot | chosen | 1 of 24 | 20 | 1200 us | 9.26% |
| ss_hot | shaped | 0 of 24 | 24 | 1200 us | 15.31% |
| ss_hot | shaped, tap step 2^-11 | 0 of 24 | 22 | 1200 us | 11.70% |
| ff_cold | chosen | 11 of 24 | 5 | 1200 us | 4.31% |
| ff_cold | shaped | 20 of 24 | 0 | 922 us | 1.44% |
| ff_cold | shaped, tap step 2^-11 | 12 of 24 | 1 | 1200 us | 2.76% |

At ff_cold, where the shapes hold the response, the fast path does what it was built for. At ss_hot g ends well below G. The one-tap rows at ss_hot (`--only onetap`, seed 301, last 400 us of 2 ms, RC filter in place) give the eight taps over G as follows:

| Form | Taps 0 to 7 over G | Sum |
|---|---|---|
| chosen | 0.011 0.176 0.271 0.212 0.140 0.085 0.036 0.018 | 0.949 |
| shaped | 0.010 0.174 0.257 0.183 0.096 0.044 0.016 0.003 | 0.783 |
| shaped, tap step 2^-11 | 0.011 0.169 0.239 0.181 0.109 0.060 0.033 0.014 | 0.816 |

We read this as the two shapes not reaching the slow corner's longer tail (taps 4 to 7), which the taps on their own at 2^-14 barely add within the run. Raising that step to 2^-11 fills part of the tail and brings the bias at ss_hot down to 11.7%, still above the chosen form's. Each cell is one set of 24 runs, so a difference of one run carries little weight.

Yosys (read_slang, then the synth rule's `synth -flatten -noabc`, dfflibmap and single ABC mapping on sky130_fd_sc_hd at tt) maps gain_lms alone, eight taps, to 13,655 cells (108,340 um2) in the chosen form and 19,692 cells (156,111 um2) in the shaped form.

Neither shaped variant was kept, because both are worse than the chosen form at ss_hot and the first also leaves more tt runs outside 10% for good. The logic, the model and the tests stay at the chosen form. We did not run the logic bench, the bring-up test, the cosim smoke deck, the model's other row groups or the 48-run rms measure above on the shaped form, and nothing was run on transistors. A third shape for the slow corner's tail is the next form to try, and we have not built it.

## What is left

Settling within 400 us needs more training energy in picoseconds, or a smaller bias, before any form of the update can meet it. A coarser step buys the first at 2.2 ps of modulator jitter at tt and brings its own bias. The converged flag is still judged after the last gear on four windows of 4096 cycles, shorter than the tap sum's slowest mode at 2^-11 (about 4 ms). A flag over windows that long needs a threshold that g's wander at the final gear allows, and we did not choose one.

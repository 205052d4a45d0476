# Gain estimator: settling within 400 us

The estimator trains its eight taps at two rates, with a 1-code quantizer step for training and tracking. Along two fixed shapes over the taps, the loop's mean normalised response and its stretch from ss_hot to ff_cold, the step is 2^-9 for the first 8192 cycles after enable and halves each time the training age doubles, down to 2^-13 from 65,536 cycles on. Every tap also learns on its own at 2^-14. A code is N·KT at N = 16 from the block files, so the quantizer step is 28.9 ps at tt, 21.7 ps at ss_hot and 29.8 ps at ff_cold. With this form the model prints 16.87 ps of jitter at tt, of which the modulator's share is 3.65 ps (`pll_model rows --only jitter --jitter` on the resized-filter block files, against 17.09 and 3.62 ps with the single ladder).

None of the forms we ran meets gain_settling. With the shaped form the row reads 1183 us at tt, 1193 us at ss_hot and 1189 us at ff_cold, and one run of 24 at tt and three at ss_hot never stay within 10% of G in the 1200 us run.

## Candidates

Every figure is from the model (`pll_model rows --only settling`, 8 seeds from g = 1.0, 0.6 G and 1.5 G) on the block files in tests/cases. The tt runs use a copy of blocks_tt.txt whose DAC bits are exactly binary, because the file's single-bit levels put a false step at 127/128 where the tt loop locks. Each cell gives the runs (of 24) that stay within 10% of G from 400 us on, then the runs that never stay within 10% in 1200 us. The rows marked DAC table files and resized-filter files come from two later sets of block files, both carrying the DAC's measured table and read as they stand at every corner. Rows compare only within one set.

| Form | Step | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| first estimator (15x13 FIR, 10-bit s, ladder 2^-6 to 2^-10) | 1 code | 0, 9 never | 1, 17 never | 3, 8 never |
| narrow datapath, ladder 2^-6 to 2^-10 | 1 code | 2, 15 never | 1, 12 never | 3, 6 never |
| narrow datapath, ladder 2^-5 to 2^-10 from 4096 cycles | 1 code | 2, 15 never | 0, 19 never | 1, 3 never |
| narrow datapath, ladder 2^-7 to 2^-11 | 1 code | 5, 14 never | 5, 14 never | 7, 7 never |
| narrow datapath, ladder 2^-8 to 2^-12 | 1 code | 0, 23 never | 1, 21 never | 0, 16 never |
| narrow datapath, ladder 2^-6 to 2^-10 | 2 codes | 0, 3 never | 0, 14 never | 0, 6 never |
| two-rate form (below) | 1 code | 0, 24 never | 0, 23 never | 0, 24 never |
| narrow datapath, ladder 2^-7 to 2^-11, DAC table files | 1 code | 6, 7 never | 1, 20 never | 11, 5 never |
| shaped two-rate form (below), DAC table files | 1 code | 7, 11 never | 0, 24 never | 20, 0 never |
| shaped two-rate form, tap step 2^-11, DAC table files | 1 code | 7, 6 never | 0, 22 never | 12, 1 never |
| narrow datapath, ladder 2^-7 to 2^-11, resized-filter files | 1 code | 12, 5 never | 6, 8 never | 9, 3 never |
| shaped two-rate form (chosen), resized-filter files | 1 code | 19, 1 never | 13, 3 never | 21, 0 never |
| shaped two-rate form, tap step 2^-11, resized-filter files | 1 code | 17, 4 never | 7, 8 never | 19, 1 never |

A second measure separates the ladders better, because it does not hang on one late excursion. Over 48 runs a corner (16 seeds from each start, a scratch program on the model's library outside the repository) we took the rms of g/G - 1 from 400 to 1200 us and counted the runs that stayed inside 10% throughout:

| Ladder | tt | ss_hot | ff_cold |
|---|---|---|---|
| 2^-6 to 2^-10 | 12.4%, 3 of 48 | 21.5%, 1 of 48 | 9.9%, 4 of 48 |
| 2^-7 to 2^-11 | 13.7%, 12 of 48 | 16.1%, 4 of 48 | 9.1%, 20 of 48 |

In the estimator test's discrete-time loop, which has less noise at the detector, the lower ladder slows the approach from 1.5 G (median 1490 us against 283 us over 8 seeds), so the choice rests on the model's corners. The mean of g/G - 1 over the same windows was -8.4% at tt, -10.9% at ss_hot and +1.3% at ff_cold with the ladder 2^-7 to 2^-11, so at tt and ss_hot the bias of gain_estimate takes most of the 10% before any scatter.

At 2 codes (57.2 ps at tt) the model prints 15.81 ps of jitter at tt with a modulator share of 5.00 ps, and no run settled by 400 us at any corner, because g learns the detector's steeper response to its own dither at a coarse step (the note on g against G at a coarse step).

## The two-rate form

We built a two-rate form in the logic: the taps learnt the response's shape with a mean-free update that leaves g alone, and a common gain scaled every tap by 2^-8 once a block, by the sign of p correlated with s weighted by the preset shape, the block doubling with each gear from 32 cycles. It was built on the first narrow cut, with s in eighths of a code. g settled to its own final value within 326 to 585 us at every corner, against 760 to 1200 us for the eight-tap forms, but it approached G far too slowly: at tt, seed 201 from 1.5 G, g/G read 1.49 at 40 us, 1.24 at 400 us and 1.19 at 1200 us. From the rate of that descent the block's sign came out right in only about 55% of the blocks, so p carries little about the gain however few parameters share it. Its fixed weights also bias the gain until the shape is learnt. The taps over G at ss_hot and ff_cold differ enough (0.013 0.172 0.261 0.214 0.155 0.101 0.061 0.029 against 0.043 0.374 0.372 0.208 0.099 0.035 0.017 0.005 in the one-tap rows) that a gain fitted along a fixed mean shape would be 18 to 25% off at either corner. We estimated this last figure by hand with an idealised instrument correlation, a tridiagonal (2, -1). A fast gain that is blind to the shape needs about 50/60 of the eight-tap form's variance, so it gains little. The form was not kept.

## The shaped two-rate form

The second two-rate form trains the taps fast along two fixed shapes over the eight taps. The first is the mean of the loop's normalised response at tt, ss_hot and ff_cold, in 64ths adding up to one, and also spreads g preset over the taps. The second is the stretch from ss_hot to ff_cold, adding up to zero. Each shape has its own coefficient, corrected by p times s weighted over the taps' lags. We took the weights from the shapes and the inverse of their Gram matrix under an idealised instrument correlation (tridiagonal 2, -1), so that the two coefficients would train apart at the same rate. The fast step runs from 2^-9 down to 2^-13 on the usual age ladder. Every tap also learns on its own at a fixed 2^-14, which is one tap LSB for p times s, so the taps grew to 28 bits with 23 fraction bits. The one-tap build keeps the tap-by-tap update on the ladder 2^-7 to 2^-11. We also ran a variant with the tap-by-tap step at 2^-11, the product shifted up by three bits and nothing else changed.

In the estimator test's discrete-time loop both variants settle much faster than the single ladder (8 seeds from each preset, the test's settling case):

| Form | From 0.58 G, median and worst | From 1.48 G, median and worst |
|---|---|---|
| single ladder 2^-7 to 2^-11 | 315 us, 451 us | 1490 us, one seed never |
| shaped | 165 us, 207 us | 231 us, 404 us |
| shaped, tap step 2^-11 | 205 us, 272 us | 391 us, 694 us |

### Model rows

Each form was built with `make model` in its own tree, the single ladder from the logic as committed before this change. Every run was `pll_model rows --blocks FILE --seeds 8 --only settling`, single-threaded, on tests/cases/blocks_tt.txt, blocks_ss_hot.txt and blocks_ff_cold.txt as they stand. The settling runs use the rows' own seeds (201 to 208 from each start), and gain_estimate's figure (g_error_pct) comes from the bandwidth runs of the same command. All figures are from the model. On the resized-filter block files the shaped form is ahead at every corner on every figure:

| Corner | Form | Within 10% from 400 us | Never within 10% | Worst settling | gain_estimate |
|---|---|---|---|---|---|
| tt | single ladder | 12 of 24 | 5 | 1200 us | 6.05% |
| tt | shaped | 19 of 24 | 1 | 1200 us | 4.53% |
| tt | shaped, tap step 2^-11 | 17 of 24 | 4 | 1200 us | 4.51% |
| ss_hot | single ladder | 6 of 24 | 8 | 1200 us | 1.59% |
| ss_hot | shaped | 13 of 24 | 3 | 1200 us | 1.36% |
| ss_hot | shaped, tap step 2^-11 | 7 of 24 | 8 | 1200 us | 2.23% |
| ff_cold | single ladder | 9 of 24 | 3 | 1200 us | 4.12% |
| ff_cold | shaped | 21 of 24 | 0 | 1189 us | 1.63% |
| ff_cold | shaped, tap step 2^-11 | 19 of 24 | 1 | 1200 us | 3.73% |

We first compared the forms on the block files before the filter was resized (the DAC table files of the Candidates table), with the same commands. There the shaped form lost at ss_hot:

| Corner | Form | Within 10% from 400 us | Never within 10% | Worst settling | gain_estimate |
|---|---|---|---|---|---|
| tt | single ladder | 6 of 24 | 7 | 1200 us | 0.11% |
| tt | shaped | 7 of 24 | 11 | 1200 us | 3.68% |
| tt | shaped, tap step 2^-11 | 7 of 24 | 6 | 1200 us | 1.59% |
| ss_hot | single ladder | 1 of 24 | 20 | 1200 us | 9.26% |
| ss_hot | shaped | 0 of 24 | 24 | 1200 us | 15.31% |
| ss_hot | shaped, tap step 2^-11 | 0 of 24 | 22 | 1200 us | 11.70% |
| ff_cold | single ladder | 11 of 24 | 5 | 1200 us | 4.31% |
| ff_cold | shaped | 20 of 24 | 0 | 922 us | 1.44% |
| ff_cold | shaped, tap step 2^-11 | 12 of 24 | 1 | 1200 us | 2.76% |

The one-tap rows at ss_hot (`--only onetap`, seed 301, last 400 us of 2 ms, RC filter in place) show why. They give the eight taps over G as follows:

| Block files | Form | Taps 0 to 7 over G | Sum |
|---|---|---|---|
| before the resize | single ladder | 0.011 0.176 0.271 0.212 0.140 0.085 0.036 0.018 | 0.949 |
| before the resize | shaped | 0.010 0.174 0.257 0.183 0.096 0.044 0.016 0.003 | 0.783 |
| resized filter | single ladder | 0.029 0.280 0.348 0.217 0.116 0.047 0.022 0.003 | 1.062 |
| resized filter | shaped | 0.021 0.290 0.353 0.218 0.105 0.038 0.010 -0.003 | 1.032 |

Before the resize the filter's poles at ss_hot sat at 4.1 and 10.0 MHz, and the response's tail (taps 4 to 7) was longer than the two shapes reach. The taps on their own at 2^-14 barely add it within the run, so g ended well below G. With the poles at 6.0 and 13.3 MHz the tail is short enough for the shapes. The form's gain therefore hangs on the shapes matching the loop, and a change to the filter or the ring that lengthens the response at a corner must be followed by new shapes. A tap step of 2^-11 fills part of a long tail but gives up most of the fast path's gain on the current files.

### Tests and cost

On the branch with the resized-filter block files the shaped form passes the estimator test (14 passed, the two listed misses, 0 mismatches in the bit-true check), the RTL benches with lint (273 passed, no unknown output after reset), the model's measurement test (95 passed), the bring-up test (22 passed, calibration_fails listed), the cosim smoke deck and the synthesis check. In calibration_fails g fell to 0.080 with the shaped form and 0.132 with the single ladder, against a rail of 0.0625. The logic bench fails 6 of 56 checks against 11 with the single ladder, and every check it fails also fails with the single ladder. The planted update-sign fault now flips the whole tap step, and with it the estimator test fails eight_tap_poles_1p0 and eight other cases.

Yosys (read_slang, then the synth rule's `synth -flatten -noabc`, dfflibmap and single ABC mapping on sky130_fd_sc_hd at tt) maps gain_lms alone, eight taps, to 19,692 cells (156,111 um2) against 13,655 cells (108,340 um2) for the single ladder. The synthesis check maps pll_ctrl to 22,726 cells (184,994 um2) against 16,854 cells (137,472 um2). The OpenROAD flow on the new form (`benches/flow/flow.py` on two cores, commit 939988f) gave gain_lms 31,413 cells after synthesis against 19,508 before, 37,021 routed cells, worst setup slack +1.910 ns at the slow corner, hold slack +0.111 ns and no routing violation, in 1347 s and 41.7 CPU minutes.

The shaped form was kept, since on the current block files it is no worse than the single ladder at any corner and better at all three. The variant with the tap step at 2^-11 was not kept. The same commands print the bandwidth at 2 ps of reference jitter as 1.72, 2.05 and 1.73 MHz at tt, ss_hot and ff_cold with the shaped form, against 1.71, 2.06 and 1.65 MHz with the single ladder. We did not run the 48-run rms measure above on the shaped form.

The whole of the model's rows with the shaped form (`pll_model rows --seeds 8 --jitter` on the same three files, after the merge with the status change for relocks) read:

| Row | tt | ss_hot | ff_cold |
|---|---|---|---|
| bandwidth_ref1ps, bandwidth_ref2ps (MHz) | 1.739, 1.721 | 2.095, 2.053 | 1.677, 1.731 |
| gain_estimate | 4.53% | 1.36% | 1.63% |
| gain_settling | 1183 us | 1193 us | 1189 us |
| single_tap_bias | 0.599 | 0.845 | 0.589 |
| freeze_return | 12.20% | 0.71% | 4.53% |
| temp_hold | 0 | 0 | 0 |
| jitter (estimate) | 16.87 ps | 16.32 ps | 17.48 ps |

freeze_return at tt went from 10.46% to 12.20%: g read 1.043 G before the freeze and 0.993 G after the restore, and the bandwidth moves about 2.4 times as much as g over G, so the row rests on two readings of the estimator's scatter.

## What is left

Settling within 400 us needs more training energy in picoseconds, or a smaller bias, before any form of the update can meet it. A coarser step buys the first at 2.2 ps of modulator jitter at tt and brings its own bias. The converged flag is still judged after the last gear on four windows of 4096 cycles, far shorter than the taps' own update at 2^-14. A flag over windows that long needs a threshold that g's wander at the final gear allows, and we did not choose one.

## The row's figure was the preset's alone

The model printed g_settle_us from the register's preset only, and the starts at 0.6 G and 1.5 G under names of their own, so gain_settling judged one start of the three that the row asks for. On the block files with the filter held at code 128 that figure read 317 us at tt, inside the limit, while the start at 1.5 G read 1191 us. The model now prints each start as g_settle_us_from_preset, _from_0p6 and _from_1p5, and g_settle_us as the worst of the three. On the block files of 21 December, 23:30 to 23:33 UTC (`pll_model rows --seeds 8 --jitter`):

| Start | tt | ss_hot | ff_cold |
|---|---|---|---|
| preset | 317.3 us | 1193.3 us | 1200 us |
| 0.6 G | 407.0 us | 1200 us | 1139.2 us |
| 1.5 G | 1191.0 us | 1200 us | 854.3 us |
| gain_settling, the worst | 1191.0 us | 1200 us | 1200 us |

The figures earlier in this note that give a row value of 1183 to 1200 us were the preset's start, and the counts of runs within 10% from 400 us on cover all three starts.

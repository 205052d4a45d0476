# Freeze return read within its own spread of the limit

The freeze test compares the bandwidth after calibration is restored at the lower supply with the bandwidth
before the drop. Each bandwidth comes from the tone lock-in over one window, and at ff_cold the -3 dB point
falls between the 1.41 and 2.0 MHz tones, where |H| changes slowly with frequency. An error of 0.018 in |H| at
1.41 MHz and 0.008 at 2.0 MHz then gave about 0.05 MHz (3%) of error on each bandwidth over a 168 ms window, and
about 4.5% on their ratio.

With the blocks file of tests/cases at ff_cold (model, extracted pll_vco) the figure read 9.69% at seed 401, and
9.32, 10.06 and 11.95% when one filter pole of the file was moved by 1, 2 and 3 parts in 10^9. Seeds 402 to 404
gave 3.35, 4.39 and 0.98%. A limit of 10% cannot be judged by a reading whose one-sigma spread is 4.5%, and since a change of one
part in 10^9 in one input already draws another sample, so can a run on another machine.

The before and restored windows now run 24 chunks (503 ms) each, and the frozen window, whose figure is
printed only, keeps 8. The model also prints freeze_return_error_pct from the two windows' standard errors.
Model runs on the tests/cases files: tt 1.34 +- 0.61%, ss_hot 1.48 +- 0.40%, ff_cold 4.65 +- 1.82% (3.49 +-
1.77% with the pole moved by 3 parts in 10^9). The rows now take about 340 s of CPU a corner, where the earlier design runs gave about 2.5 minutes.

What remains at ff_cold is about 3 to 4% of real change: restored at 1.796 V the loop reads 1.90 MHz, against
1.81 to 1.83 MHz at 1.89 V, with g/G at 1.01 and 1.04.

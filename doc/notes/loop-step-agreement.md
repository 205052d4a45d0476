# Model agreement over the step's response

model_agreement is the largest difference between the model's phase-error trajectory and the settling
run's, as a share of the 100 ps step. The loop bench used to take that difference from the step to the
end of the run, so the 40 hold cycles set it. Two noiseless bang-bang limit cycles settle to the same
size but drift out of step, and at ff_cold the old figure read 32.4% at a cycle 87 after the step,
while the recovery itself agreed within 8.8 ps. The bench now judges the step's response alone, with
both runs started on one phase, and compares the two limit cycles by amplitude and period as figures
of their own.

## One starting phase

The model starts with a divider edge on reference edge 0. The stand-in's delay parameter was meant to
do the same in the settling run, but its edge reached the detector 9.0 ps late at tt and 5.6 ps late
at ff_cold. So the bench first runs the settling deck up to the first reference edge (a few seconds),
reads the phase error there and moves the stand-in's delay by it. The two runs then start within
0.1 ps of each other (model_first_edge_ps).

## The window

| Quantity | Rule |
|---|---|
| start | the step (cycle 15 of the run) |
| band | the larger of the two runs' peak \|error\| over the 40 hold cycles, 30 ps at most |
| settled | the first cycle after the step from which \|error\| stays within the band for 8 cycles |
| end | the later of the two runs' settled cycles, and 60 cycles after the step at most |

model_error_pct is the largest \|difference\| from start to end, both included, over 100 ps. A loop
that never settles is judged over all 60 cycles. The band is capped at the lock limit because a loop
that slips fills its hold with half-period errors, which would otherwise make every cycle look settled. We ask for 8 cycles inside
the band because the limit cycles' half periods are 8 to 14 cycles, so a swing that only passes
through the band does not count as settled. A test for good would not work either, because the
limit cycle during the settle cycles now and then pokes a picosecond past the hold's peak and would
push the end into the hold.

## Limit cycle figures

Both limit cycles are read over every cycle from the window's end to the end of the run, which is 72
to 85 cycles here and never fewer than the 40 hold cycles. The amplitude is half the peak-to-peak. The
period is the mean spacing of crossings of the midline, rising to rising and falling to falling, with
a crossing counted only after the error has been a quarter of the swing on the other side. Over the
40 hold cycles alone the model's limit cycle at tt crossed its midline once each way, which is too
few for a period.

Note that a noiseless limit cycle hangs on details that the loop does not care about. Running the model
at tt with the preset rounded to six decimals (126.578400 against the bench's 126.57840x) moved its
limit cycle from 14.8 ps and 21.5 cycles to 17.2 ps and 26.3 cycles over the same cycles, while its
step's window figure stayed at 7.16%. A limit on the difference of the limit cycles has to leave room
for that.

| Figure | Meaning |
|---|---|
| model_error_pct | largest difference over the window, % of the step |
| model_window_cycles, model_worst_cycle | the window's end and the worst cycle, counted from the step |
| model_first_edge_ps | settling run minus model at the first reference edge |
| model_error_whole_run_pct | the same difference from the step to the run's end (the old figure) |
| hold_amplitude_ps, hold_period_cycles | the settling run's limit cycle |
| model_hold_amplitude_ps, model_hold_period_cycles | the model's limit cycle |
| hold_amplitude_difference_pct, hold_period_difference_pct | \|model - settling run\| over the smaller of the two, so a factor of 2 reads 100% either way |

## Results

Each column is one run of `signoff sim signoff/pll.toml loop --corner C -j 1` on the schematic blocks
with the extracted pll_vco, the model without noise. "Before" is the bench as it stood before this
change (no start correction, whole-run comparison). Its step's window figure and limit cycle figures
were worked out afterwards from that run's phase_error.csv and model.csv with the new code.

| Figure | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| band, preset code | 27, 126.5784 | 27, 126.5784 | FFB_BAND | 19, 132.3208 |
| settling run's first edge against the model (ps) | 9.01 | 0.02 | FFB_FIRST | 0.08 |
| lock_error_ps | 18.440 | 20.385 | FFB_LOCK | 18.407 |
| model_error_pct, whole run (old figure) | 12.61 | 27.30 | FFB_OLD | 29.92 |
| model_error_pct, step's window | 7.16 | 17.11 | FFB_NEW | 2.68 |
| window end, worst cycle (from the step) | 15, 15 | 17, 17 | FFB_WINDOW | 28, 17 |
| hold amplitude, settling run and model (ps) | 18.30, 14.81 | 20.92, 14.81 | FFB_AMP | 16.11, 15.65 |
| hold period, settling run and model (cycles) | 19.49, 21.49 | 27.12, 17.81 | FFB_PERIOD | 15.33, 15.67 |
| count_errors, sign_errors | 0, 0 | 0, 0 | FFB_COUNT | 0, 0 |
| spur_dbc | -59.85 | -59.85 | FFB_SPUR | -58.84 |
| analog_power_mw | 16.767 | 16.767 | FFB_POWER | 21.764 |

The ten-cycle run does not depend on the settling run, so its figures are the same before and after.

At ff_cold the two step responses stay within 3.5 ps of each other for 41 cycles after the step, and
the limit cycles agree within 3% in amplitude and period. At tt the start correction raised the
window's figure from 7.2% to 17.1%. With both runs started on one phase they agree within 2 ps for
the first 11 cycles, but over the last three cycles before the step the settling run's error falls
about 4 ps a cycle where the model's falls 1 ps. The step then lands 9.2 ps apart, the gap stays at 10
to 11 ps through the slew, and it grows to 17 ps as the two recover (12 to 23 cycles after the step).
In the run before the change, the 9 ps start offset happened to cancel the same divergence, so the two
were 0.4 ps apart at the step. The 17.1% is the model's own difference at tt. It meets the limit of
20%, but with little margin.

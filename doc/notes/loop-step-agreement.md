# Model agreement over the step's response

model_agreement is the largest difference between the model's phase-error trajectory and the settling
run's, as a share of the 100 ps step. The loop bench used to take that difference from the step to the
end of the run, so the 40 hold cycles set it. Two noiseless bang-bang limit cycles settle to the same
size but drift out of step. At ff_cold (the run "ff_cold before" below) the old figure read 32.35% at
the cycle 87 after the step, while over the first 60 cycles after the step the two differed by
8.8 ps at most. The bench now judges the step's response alone, with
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
that slips fills its hold with half-period errors, which would otherwise make every cycle look
settled. We ask for 8 cycles inside the band because the limit cycles' half periods are 7 to 14
cycles, so a swing that only passes through the band does not count as settled. A test for good
would not work either, because the limit cycle during the settle cycles now and then pokes a
picosecond past the hold's peak and would push the end into the hold.

## Limit cycle figures

Both limit cycles are read from 8 cycles after the window's end to the end of the run, which is 64 to
77 cycles here and never fewer than the 40 hold cycles. Reading from the window's end itself let the
last of the step's swing set the amplitude (at ff_cold before the change, the model's read 18.1 ps from
the window's end and 15.7 ps from four cycles later). The amplitude is half the peak-to-peak. The
period is the mean spacing of crossings of the midline, rising to rising and falling to falling, with
a crossing counted only after the error has been a quarter of the swing on the other side. Over the
40 hold cycles alone, one of the model runs at tt below crossed its midline once each way, which is
too few for a period.

Note that a noiseless limit cycle hangs on details that the loop does not care about. We ran the
model at tt a second time with the preset rounded to six decimals (126.578400 against the bench's
126.57840x). The two model runs were identical up to 15 cycles after the step and then parted. Read
from 25 cycles after the step, the limit cycle went from 14.8 ps and 17.8 cycles to 15.8 ps and 28.0
cycles. So the period is a weak figure, and a limit on either difference has to leave room for it.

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
change (no start correction, comparison from the step to the run's end). For those two runs the
step's window and the limit cycle figures were worked out afterwards from the run's phase_error.csv
and model.csv with the new code.

| Figure | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| band, preset code | 27, 126.5784 | 27, 126.5784 | 19, 132.3208 | 19, 132.3208 |
| settling run's first edge against the model (ps) | 9.01 | 0.02 | 5.64 | 0.08 |
| lock_error_ps | 18.440 | 20.385 | 20.949 | 18.407 |
| model difference from the step to the run's end (%, the old figure) | 12.61 | 27.30 | 32.35 | 29.92 |
| model_error_pct, step's window | 7.16 | 17.11 | 8.04 | 2.68 |
| window end, worst cycle (from the step) | 15, 15 | 17, 17 | 26, 26 | 28, 17 |
| limit cycle amplitude, settling run and model (ps) | 15.33, 14.81 | 19.20, 14.81 | 20.34, 15.65 | 16.11, 15.65 |
| limit cycle period, settling run and model (cycles) | 19.55, 17.81 | 22.47, 17.81 | 16.36, 15.33 | 14.99, 14.70 |
| hold_amplitude_difference_pct, hold_period_difference_pct | 3.5, 9.7 | 29.6, 26.2 | 29.9, 6.7 | 2.9, 1.9 |
| count_errors, sign_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| spur_dbc | -59.85 | -59.85 | -58.84 | -58.84 |
| analog_power_mw | 16.767 | 16.767 | 21.764 | 21.764 |

The ten-cycle run does not depend on the settling run, so its figures are the same before and after.
The model's run is the same too, so its limit cycle only moves with where the reading starts.

At ff_cold the two step responses stay within 3.5 ps of each other for 41 cycles after the step, and
the limit cycles agree within 3% in amplitude and 2% in period. At tt the start correction raised the
window's figure from 7.2% to 17.1%. With both runs started on one phase they agree within 2 ps for
the first 11 cycles, but over the last three cycles before the step the settling run's error falls
about 4 ps a cycle where the model's falls 1 ps. The step then lands 9.2 ps apart, the gap stays at 10
to 11 ps through the slew, and it grows to 17 ps as the two recover (12 to 23 cycles after the step).
In the run before the change, the 9 ps start offset happened to cancel the same divergence, so the two
were 0.4 ps apart at the step. The 17.1% is the model's own difference at tt. It meets the limit of
20%, but with little margin. The settling run's limit cycle at tt also changed with the start, from
15.3 ps to 19.2 ps, so the amplitude difference went from 3.5% to 29.6% with the model's unchanged.

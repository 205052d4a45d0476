# Loop bench: the model's DAC from the table

The loop bench hands the model's `step` command a block file of its own, and model_agreement compares
that run with the settling run on transistors. The file now carries the DAC's table over every code
(dac_table_v), measured at the corner by the same function as in bench model, so the model in the
comparison has the same DAC as the model's rows. The table run starts with the filter and detector
runs and goes on beside the band search. The ring's grid in the file is the table's level at each
fitted code, so the model's code-to-frequency map still passes through the measured points.

The model reads its DAC from the table alone. The `step` command, like the rows, refuses a file
without dac_table_v, and nothing in the model adds single-bit levels any more. The single-bit levels
stay in the file for reference.

The bench prints three figures of the table beside its block figures.

| Figure | Meaning |
|---|---|
| dac_table_step_error_lsb | worst step of the table against its mean step |
| dac_table_worst_step_code | the code below that step |
| dac_step_lsb_at_preset | the table's step from the preset's integer code to the next, in mean steps |

## Why it mattered

Before, the step file held only the single-bit levels, and the model added them up. That is the
false step at 127/128 of the design review (section "Review of the drawn VCO and the model's rows",
finding M1). At tt the loop holds at code 126.56 and the modulator visits 125 to 128. On this run's
file the superposed levels sit 0.25 LSB above the table at codes 126 and 127, and their step from 127
to 128 is 0.76 LSB against 0.97 in the table.

## Results

Each column is one run of `signoff sim signoff/pll.toml loop --corner C -j 1 --out /tmp/...` with
LOOP_WORKERS=2, tt and ss_hot on this branch and ff_cold on main at commit 0abf036, which has the same bench. The blocks are schematics with the extracted pll_vco, the model runs
without noise, and these are the first loop runs on the resized tuning filter. "tt before" is the tt
run of the note "Model agreement over the step's response" (old filter, single-bit levels). Minutes
are wall and CPU minutes of the whole bench.

| Figure | tt before | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| band, preset code | 27, 126.5784 | 27, 126.5621 | 31, 214.4444 | 19, 132.2976 |
| filter poles, bench fit (MHz) | | 7.63, 17.16 | 5.98, 13.27 | 9.69, 22.70 |
| dac_table_step_error_lsb (code) | | 0.030 (127) | 0.109 (127) | 0.042 (191) |
| dac_step_lsb_at_preset | | 1.001 | 0.994 | 0.998 |
| lock_error_ps | 20.385 | 18.114 | 11.218 | 18.986 |
| model_error_pct | 17.11 | 5.16 | 1.44 | 0.91 |
| model_window_cycles, model_worst_cycle | 17, 17 | 22, 0 | 59, 2 | 37, 19 |
| model_first_edge_ps | 0.02 | 0.02 | -0.03 | 0.07 |
| model_error_whole_run_pct | 27.30 | 28.80 | 18.75 | 18.38 |
| hold amplitude, settling run and model (ps) | 19.20, 14.81 | 16.51, 16.91 | 9.91, 7.19 | 15.20, 12.32 |
| hold period, settling run and model (cycles) | 22.47, 17.81 | 15.94, 14.22 | 18.09, 17.09 | 12.07, 11.62 |
| hold_amplitude_difference_pct, hold_period_difference_pct | 29.6, 26.2 | 2.4, 12.1 | 37.9, 5.9 | 23.3, 3.9 |
| count_errors, sign_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| spur_dbc | -59.85 | -61.34 | -64.93 | -53.99 |
| analog_power_mw | 16.767 | 16.776 | 13.283 | 21.763 |
| bench minutes, wall and CPU | | 4.48, 8.07 | 5.15, 9.41 | 5.15, 8.80 |

The table run took 1.2 to 1.3 minutes of one slot at each corner. block_minutes read 2.25 at tt and
2.64 at ss_hot. We did not run the bench without the table under the same load, so its cost in wall
time is not measured. From the run's log it is the time the pair runs waited for the second slot,
under a minute at tt.

## The DAC alone

To tell the table's effect from the filter's, we ran the model's `step` command again on each run's
own block file with dac_table_v replaced by the superposed single-bit levels and the ring's grid put
back on them, as the old step file had it, and compared both with the same settling run. The bench
passes the preset with six decimals and prints it with four, so the reruns use the rounded preset.
At tt the rerun with the table matches the bench's model run exactly up to 45 cycles after the step,
past the window. At ss_hot it parts from it 26 cycles after the step.

| Rerun of the model | tt | ss_hot |
|---|---|---|
| table, model_error_pct (worst cycle) | 5.16 (0) | 4.59 (27) |
| single-bit levels, model_error_pct (worst cycle) | 17.11 (22) | 4.52 (27) |
| table, hold amplitude and period difference | 2.4%, 12.1% | 26.7%, 0.7% |
| single-bit levels, hold amplitude and period difference | 16.1%, 6.9% | 26.4%, 0.7% |

So at tt the single-bit levels alone give 17.1% on the new filter, the same figure as on the old
one, and the table brings it to 5.2%. At ss_hot the lock code is far from a major carry, the
superposed steps around it are all 1.007 LSB, and the two DACs give the same run. There the
preset's rounding moved the window's figure from 1.44% to 4.59%, as the preset's sixth decimal
did at tt before.

## Cycle by cycle

At tt with the table, the two runs agree within 1.5 ps up to 4 cycles before the step. Over the next
three cycles the code goes to 128 and 125 and the runs part by 2.8, 5.4 and 4.2 ps, and the step
lands 5.2 ps apart, which is the worst cycle of the window. By 4 cycles after the step they are within
1.5 ps again, and they stay within 2 ps up to cycle 55, apart from cycles 14 to 16 (up to 4.7 ps)
where the code again visits 128 and 125. With the single-bit levels on the same file the runs part by 7 to 11 ps
from the first cycle after the step to cycle 15, and by 17 ps from cycle 19 to 25 as the loop
recovers. From cycle 56 on, both limit cycles run out of step, which sets the whole-run figure
(28.8% at cycle 98).

At ss_hot the two runs agree within 1.5 ps from the start through 77 cycles after the step. The
settling run's limit cycle then swings from -11.2 to 8.6 ps and the model's from -6.9 to 7.5 ps,
which gives the 37.9% amplitude difference against a limit of 50%.

At ff_cold the two runs agree within 1.4 ps from 15 cycles before the step to 70 cycles after it.
The step lands at -99.7 ps on transistors and -100.0 ps in the model, the code stays between 131 and 133
while the error recovers, and both cross zero between cycles 31 and 32. From cycle 79 on the two limit
cycles run out of step, up to 16.9 ps apart, which sets the whole-run figure (18.4%).

# Tuning bench: CPU time on the extracted ring

With pll_vco simulated as its Magic extraction, the tuning bench took about 16 minutes of CPU at tt on a quiet machine and 25 minutes under load, and ff_cold ran into signoff's time-out after 30 minutes. The extracted VCO brings 881 devices and 965 wire capacitors, and the deck as a whole has 5923 equations. A transient at tt spends 77% of its time loading the matrix (device evaluation), 10% factoring it and about 3.7 Newton iterations a time step. The steps are set by the maximum step of 1/50 of a period, so each ring run costs about 230 time points whatever the circuit does. The time therefore follows the number of devices, not their activity.

## What was changed

The A/B runs below used the cells of the extracted tt run at 21:15 (bias, DAC, filter, divider, buffer as schematics, VCO extracted), in a private copy of the deck that runs bands 0, 16 and 31 at codes 0 and 255, one core each, with three such runs side by side.

| Change | Frequency effect | Time effect | Kept |
|---|---|---|---|
| Divider replaced by 2.85 fF on ring_out | at most 0.018% at tt (band 0, code 0), 0.01% at ff_cold (band 16) | 9.8 to 6.8 s a ring run at tt | yes |
| DAC clock held after its loading edge at 1 ns | none (identical to 0.001 MHz) | none measurable | no |
| `.option bypass=1` | +0.25% at band 31 | -6% | no |
| t1 found again half a period ahead of itself | up to 1.2% on a band, in about one run of 50 (estimate) | none | yes |

The divider's stand-in is the charge its clock input draws on a full swing with 50 ps edges: 2.85 fF at tt, 2.87 fF at ss_hot and 2.88 fF at ff_cold. ring_out comes from a tap buffer, so the ring sees the load only through the buffer. The divider itself has its own bench.

The DAC's register clock costs little here. Besides the loading edge at 1 ns, a run meets at most one more edge (at 11 ns, reached only by the slowest bands at code 0), and in band 0 that added 8 time points out of 261. What the DAC costs is its 294 devices, evaluated at every Newton iteration although they are static. The DAC and filter stay in the deck because the rows are defined on the ring driven by them.

Device bypass skips the evaluation of devices whose terminals have not moved, but it also skipped ring devices near their switching point and moved band 31 by 0.25%, so it was not taken.

## The measurement fault

ngspice's `meas ... when ... rise=1 td=T` misplaces the first crossing when T falls within the time step just before it. With a steep edge it can even return a time before T (a test source with 2 ns period gave 3.806 ns for a crossing at 4.000 ns). When T falls between the last point and the crossing, the crossing is skipped and the next one is returned, which is harmless. In the ring runs t_from is arbitrary against the ring's phase, so about one run in 50 hits the fault, and its band reads up to one step (2% of a period) off. It was found at ff_cold in band 0, code 0: 400.95 MHz with the divider and 404.31 MHz with its stand-in, against 405.8 MHz from a 16-period run. Both values came from the same second crossing (8.384 ns) with two different wrong first crossings.

The bench now measures t2 as before, then t1 again as the first crossing after t2 - 1.5 (t2 - t1), which lies half a period away from any crossing. In the first run a behavioural source (0.9 V + 0.9 V tanh(8 sin(2 pi 500 MHz t)), no breakpoints) is measured the same way from one maximum step before its crossing at 4 ns. The fixed measurement gives 500.28 MHz there and the old one 493.68 MHz (in a copy of the deck with the old line), and figure_selftest_failures counts a check more than 0.5 MHz off, which withholds every figure. The check exercises the fault only where a step ends just before its crossing. It did at tt and ss_hot (first crossings at 3.966 and 3.944 ns), but at ff_cold the steps near 4 ns were shorter than the maximum and the first crossing came out right.

## Results

Final deck, `signoff sim` of the tuning bench with pll_vco extracted from build/layout/pll_vco.gds, each corner at its own temperature and supply (`--at`), one core each, three runs side by side while other work kept the machine's load average at 7 to 10 on 8 cores. Times are wall time of the ngspice run. The bias and DAC schematics had changed since the run at 21:15, so the figures differ from it by more than the bench changes do.

| Corner | Wall time | fmin_mhz | fmax_mhz | overlap_pct | band_1000 | vctrl at codes 0 and 255 | check_period_mhz |
|---|---|---|---|---|---|---|---|
| tt | 12.2 min | 346.92 | 1374.5 | 66.76 | 26 | 0.747, 1.037 V | 500.14 |
| ss_hot | 9.9 min | 248.97 | 1077.2 | 63.00 | 31 | 0.679, 0.943 V | 499.97 |
| ss_hot at -40 C, 1.71 V | 11.5 min | 243.16 | 1076.1 | 70.91 | 31 | 0.888, 1.226 V | 499.70 |
| ff_cold | stopped after 23.5 min | 506.1 | | | | | 500.04 |

ff_cold was stopped after 40 of its 68 runs (every band at code 0 and bands 0 to 7 at code 255), so it printed no figures and its fmin is band 0 at code 0, read from the crossings in its log. At that rate it needs about 40 minutes, so ff_cold is still far from the 8 minutes a corner that CI needs, and the cost is the ring's Newton iterations at that corner (see the note on the tuning bench's CPU time), not the bench. The ff crossing (125 C, 1.71 V) was not run.

At tt the old deck gave 347.7, 1376.1 MHz and 66.7% on the netlist of 21:15, and vctrl there moved by 2 mV. At ss_hot vctrl fell from 0.920 and 1.267 V (21:15) to 0.679 and 0.943 V with the new bias and DAC, which took fmax from 1247.6 to 1077.2 MHz and put 1000 MHz into the top band.

Note that `signoff sim ... --corner tt` without `--at` also runs the crossing rows at the tt process, because they take the corner given, so a designer's single run costs two or three bench runs. Giving the corner's own temperature and supply with `--at` runs it alone.

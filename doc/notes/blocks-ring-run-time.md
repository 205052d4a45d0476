# CPU time of the model bench's ring runs

Bench model spends most of its time on ring runs, about 50 of them a corner: the table bands at five codes, the check band at three, the lock bands again at the freeze test's other supply, and a pair of adjacent codes for each lock point. Each run needs its own operating point, because the DAC register's initial state holds the code so that the filter starts settled.

The runs use the tuning path rather than the joined blocks. It holds the bias, the DAC with its register clocked at 50 MHz, the filter and the VCO, with the output buffer and a copy of the divider's clock buffer on ring_out, about 430 devices. It costs about 10 ms of CPU a time step at tt with other jobs on the machine, at 4.5 Newton iterations a step, against 2.5 times that for the joined blocks with the divider running. The bench runs one point on the joined blocks at every corner (the N = 20 band at code 128) and fails if the two differ by more than 0.5%. They differ by -0.003% at tt, -0.018% at ss_hot and -0.016% at ff_cold.

The ring starts from p1 held 50 mV under its metastable level. The first periods still run up to 0.2% slow while the starving bias lines recover from the start, with band 31 the slowest to settle, and after six periods the error is under 0.03%. Every run therefore counts from the sixth rising edge, four periods for the table and ten for a lock pair, whose two codes share the same settling error. The time step is set for 45 steps a period, which comes to about 50 with ngspice's breakpoints at the edges. A run whose ring turns out faster than its guess, with under 40 steps a period, or slower, with too few periods, is run again from what it showed.

N*KT comes from the difference of two adjacent codes, about 0.13% of the frequency, so it needs each frequency to a few parts in 1e6. Timed on ring_out, the same pair of codes at tt (band 22, codes 118 and 119) gave N*KT of 25.70 ps over 12 periods and 24.46 ps over 16, because ring_out's buffered edge spans only one or two time steps and its interpolated crossings scatter by a few tenths of a picosecond with the time grid. Timed on the starved node p1, whose edge spans many steps, the same runs gave 24.72 and 24.44 ps, so the bench now takes its edges on p1.

We tried `.option bypass=1`, which cut the time of a run by about a third. It moved vctrl by 2 mV and the frequency by 0.35%, so it is not used.

The first guesses for bands 0, 16 and 31 carry margins of 15% and 25% to cover every corner, so those fifteen runs cost about 40% more than the later ones, which are guessed from them within a few percent.

| Corner | Measurements (wall, two ngspice at once) | Whole bench with the model | CPU of the whole bench |
|---|---|---|---|
| tt | 4.6 min | 7.1 min, of which 2.2 min for the noise keys | 11.3 min |
| ss_hot | 4.5 min | 4.6 min | 8.7 min |
| ff_cold | 9.8 min | 9.9 min | 18.9 min |

The figures come from `signoff sim signoff/pll.toml model -j 1` at each corner on this machine with other jobs running.

ff_cold takes about twice the CPU of tt for every run, as in the tuning bench, since ngspice needs about twice the Newton iterations a step there. None of the corners meets the aim of five minutes of measurement on one core.

# Model bench: run time with noise and drift at every corner

Bench model now runs the noise bench (benches/model/noise.py) at every corner and measures the tuning path at the lock temperature plus and minus 40 K, so it has more to do than before. Against that, we cut two kinds of ring run.

## What we cut

The second supply was measured in every lock band (up to 15 ring runs), but only the freeze test uses it, and that runs at N = 16. The bench now measures the second supply in the N = 16 lock band alone (5 runs). The model gives every other band the nominal curve times the ratio of the two supplies in the measured band, at each vctrl. A loop that relocks during the freeze ramp still has a curve for its new band.

The lock bands join the table until the band nearest N x 50 MHz at code 128 is a measured one. At tt and ss_hot a second round used to add a band at all five codes and then find that its neighbour, already measured, was nearer (band 23 against 24 at ss_hot). After the first round a new pick is now run at code 128 alone, and only a band that stays nearest gets its other four codes.

We kept the check band, the joined-blocks point and the lock pairs, which check the table or need their precision, and the ring runs' timing (six settling periods and 45 steps a period), whose accuracy the ring run-time note sets out.

## What it costs now

Figures from `signoff sim ... model -j 1` pinned to one core with other jobs on the machine, so the two workers share that core and the wall time is close to the CPU time. The circuit files changed between runs.

| Corner, run | Ring runs | CPU minutes | Wall minutes | Noise bench |
|---|---|---|---|---|
| ss_hot, 20:03 UTC, before the probe at code 128 | 60 | 15.1 | 15.7 | ran, about 3 CPU minutes |
| ff_cold, 20:44 UTC | 58, of which 6 sessions run twice | 41.0 | 43.7 | failed at its first deck |
| tt, 21:29 UTC | 67, of which 5 sessions run twice | 27.0 | 27.4 | ran, 8.8 wall minutes beside the ring runs |
| ss_hot, 22:00 UTC, two cores | first table run twice, then stopped at the warm ring (165 C) | 33.5 | 19.9 | ran |

The time of each kind of deck, from its start and end (two workers on one core, so each is about twice its CPU time), in seconds:

| Decks | ss_hot | ff_cold | tt |
|---|---|---|---|
| table bands 0, 16 and 31 | 335 | 1580 | 915 |
| lock bands | 415 | 676 | 405 |
| lock pairs | 132 | 612 | 256 |
| second supply | 98 | 386 | 166 |
| warm and cool ring | 174 | 1076 | 357 |
| check band and joined blocks | 81 | 305 | 230 |
| DAC at four conditions | 120 | 371 | 174 |
| detector offset and divider | 101 | 132 | 120 |
| noise bench | 353 | 33 | 520 |

The bias repair doubled the ring's starving current, so from 20:44 band 31 ran at 2.5 to 3.4 GHz, outside the first guesses' margins, and every session of the first table ran twice at ff_cold and tt. The first guesses now hold the tt figures of 21:29 (bands 0 and 31 at 465 to 641 MHz and 2768 to 3383 MHz). At ss_hot the circuit of 22:00 ran at 0.69 to 0.83 of them, under the old margin of 1/1.15, so that table ran twice as well, and the runs now allow a ring down to 1/1.5 of its guess. That costs the first fifteen runs about 30% more time, against twice their time for a miss. No run has used the wider margin yet. At ff_cold the cool ring at -80 C came out 32% slower than at -40 C, outside the drift runs' 20% margin, so those ran twice as well. ngspice also takes about twice the Newton iterations a step at ff_cold. The bench's time limit in the configuration is 20 minutes, which the tt run on one shared core passed (it was stopped before its model rows), so we ran the later benches from a copy of the configuration with a 60-minute limit in our own build folder.

## Ring runs at a held vctrl (21 December)

On the drawn VCO the bench took 57 minutes at tt in CI. Two changes bring it to 15.5 CPU minutes (8.4 minutes on
two workers, `signoff sim` at tt of 03:22 UTC, 21 December, against 27.4 CPU minutes at 02:21 on the same
circuits with the merged extraction alone, see extraction-merged-fingers.md).

- The ring runs of the tuning path hold vctrl with a source at the DAC's level for each code
  (`blocks.ring_path`), where they used to simulate the DAC, its register and the filter. The DAC is measured
  first at the nominal supply, the second supply and both drift temperatures, and the table's vctrl grid is its
  level at each code, as the model maps codes. That halves the devices each time step evaluates (a session of
  three runs took 31 s against 75 s). The joined run keeps the DAC, so ring_load_error_pct now also checks the
  held vctrl against the DAC and filter driving it (-0.03% at tt, limit 0.5%).
- Table runs count from the fourth period instead of the sixth. On the extracted ring at tt the fourth sat
  within 0.02% of the sixth over fifteen table runs, against the table's own 1% prediction error. Lock pairs keep
  six settling periods.
- Every band that the table picks is run at code 128 alone first, in the first round as well, and only a band
  that stays nearest gets its other four codes. At tt this took 17 table runs where 26 ran before.

A coarser time step (30 steps a period) read 0.11% low and saved only 15%, so the step stays at 45.
The figures moved within their run-to-run spread: lock codes by 0.05 codes or less, N times KT by 0.6 to 1.8%,
the check band's prediction error 1.07 to 1.06%. The model's cold start at N = 16 went from 12.5 to 74 us at tt
in the same pair of runs. Both runs carry device noise, and lock under the tuning path's flicker comes by chance
(see the open list).

Two more cuts, from a run at ff_cold (03:49 UTC, 22.2 CPU minutes) where the DAC decks took 302 s and the
impulse sensitivity run 162 s:

- The DAC decks leave the VCO out (`blocks.dac_path`). The V-to-I draws no current from vctrl, and the bias
  outputs that fed it get its two input diodes as loads, so every level came out the same to seven digits at
  ff_cold, in 23 s where the deck with the VCO took 113 s.
- The impulse sensitivity run kicks the ring 20 times, three periods apart (30 times, four apart, before).
  At tt Gamma_rms read 1.951 against 1.929 and the edge fit's residual 7.6 fs against 17.6 fs; the run took
  105 s instead of 167 s.

At tt the bench then took 13.0 CPU minutes, 7.8 minutes on its two workers, with the model's longer bandwidth
windows included (run of 04:06 UTC).

## With the DAC table

The DAC table adds one transient of about 100 s of one core for each condition (the corner, the other supply
and each drift side). ss_hot and ff_cold now measure one drift side instead of two, which saves a DAC table
and five ring runs there. In design runs on the circuits of this release (signoff sim, two workers) bench
model took 13.3 CPU minutes at tt (8.2 minutes wall), 14.4 at ss_hot (9.2) and 16.4 at ff_cold (9.9), the
model's rows included.

## In CI on the resized filter

In the CI run on commit 87b0020, beside every other bench on 8 cores, bench model printed 12.2 CPU minutes at tt, 9.9 at ss_hot and 12.9 at ff_cold (13.4, 11.8 and 13.8 minutes wall). The model's rows take about 2.4 CPU minutes of that (`pll_model rows --seeds 8 --jitter` alone on the same block files), and the rest is the block measurements in ngspice. tt and ff_cold stay over the plan's 10 minutes. The model-row fault reruns the whole bench at all three corners, which is most of the 783 s that the faults took after the specification's group.

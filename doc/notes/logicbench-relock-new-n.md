# Relock with a new N: g wanders off once the ladder restarts

## What failed

The logic-bench case `relock_new_n` at ss_hot (model, extracted ss_hot blocks file, seed 1) trains the estimator at N = 16, then writes N = 20 and later N = 16 again. Both relocks ran band search and locked in 11.2 and 12.5 us, status never showed converged from the write until 42 us after the new lock, and the estimator restarted 41 us after each lock as intended. At 380 to 400 us after the lock flag, g/G read 0.605 at N = 20 and 0.735 at N = 16, which puts the bandwidth at 3.3 and 2.7 MHz against 1.6 to 2.4 MHz.

## Cause

The estimator, not the relock. A trace of the same run every 10 us showed g held at its kept value of 1.055 until the restart, then wandering between 0.54 and 1.19 at N = 20 (G 0.84 there) and falling from 0.83 to 0.19 at N = 16 (G 1.06) while the phase error grew from 15 to 35 ps rms. Over the 1.4 ms of training before the first change g had already wandered between 0.66 and 1.29. The result depends on the noise path: the same case with 0.4 ms less training before the first change gave 1.79 and 2.22 MHz.

## Fix

None in the relock. The case stays in as a listed miss until the estimator's early step sizes settle g within 400 us.

The case cannot separate a restart from a kept g at this corner. G at ss_hot moves with N by less than N*KT does, because Kbpd changes too, so a g kept from N = 16 would have given 1.52 MHz at N = 20 in this run and 1.75 MHz in the earlier one. The restart itself is checked in the sequencer's Icarus bench.

## With the shaped estimator

Two changes later, both cases pass (design run of `make logic-bench` on commit 939988f with the block files of 21 December, 20:32 to 20:34 UTC). The status read one cycle of converged after the relock, at the edge where the estimator's enable rose and before its restart cleared the flag, so status now waits that edge too. And the shaped two-rate estimator (the note "Gain estimator: settling within 400 us") pulls g to G faster after its restart:

| Case | g kept | G at the new N | g at 380 to 400 us | Bandwidth then | Bandwidth had g stayed |
|---|---|---|---|---|---|
| N 16 to 20 | 1.140 | 0.854 | 0.768 (g/G 0.899) | 2.22 MHz | 1.50 MHz |
| N 20 to 16 | 0.772 | 1.127 | 1.080 (g/G 0.958) | 2.09 MHz | 2.92 MHz |

Both relocks ran band search and locked in 11.2 and 12.5 us, with no unlocked cycle after the lock. This is one noise path (seed 1), so it shows that the restart works at ss_hot, not how often a relock lands inside 1.6 to 2.4 MHz.

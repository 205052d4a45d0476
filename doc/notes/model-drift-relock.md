# Loop model: drift past what the lock holds, and the relock

temp_hold moves the die 40 K from the lock temperature. The drift case here carries on to the far ends of the specification's range, to find how much drift the lock holds and to show what the logic does once a drift is larger than that. It is row group relock of `pll_model rows` (model/drift_relock.cpp), and bench model runs it at every corner.

## The case

The loop locks at N = drift_n at the corner's temperature, the estimator is enabled and runs 2 ms, past its last step-size gear, and then the die drifts at temp_hold's rate of 4 K/ms to each end of -40 to 125 °C that lies apart from the corner. It holds 2 ms at the end temperature. tt runs up 98 K and down 67 K, ss_hot runs down 165 K and ff_cold up 165 K, three seeds each way. Nothing writes the registers during the drift except the clear of the sticky loss bit after each relock, as pll_recover does.

The block files hold the tuning path only 40 K from the corner, and only in the band of drift_n. Past that we take, at every code, the ring's change from the corner to the 40 K table (the ring at that code on the side's DAC and ring tables over the ring at that code on the corner's), scale it linearly in temperature and apply it to every band, with the DAC's table kept at the corner's. Our first form carried the vctrl tables themselves past 40 K, as temp_hold's ramp would. At four times the side's drift the DAC then fell far below the corner's ring grid, and at ff_cold the code fell to 92 and then climbed back to 125 as the two extrapolated curves crossed, which says nothing about the circuit. At 40 K the two forms agree within 2 codes (tt 143 at 67 °C against temp_hold's 142.5, ff_cold 105 at 0 °C against 103.3).

On the present block files no run at the measured drift loses lock, so the case also runs two seeds each way with the drift steepened. A share alike at every code is added to the measured one, sized so that at the mean lock code the ramp asks twice the code's headroom toward the rail it heads for. The code then reaches its rail about halfway. Steepening the measured share code by code instead bent the tuning curve, took g to 4 and stretched some relocks to 1.8 ms, so we dropped it.

| Figure | Meaning |
|---|---|
| drift_warm_held_k, drift_cool_held_k | least drift before the first loss of lock over the seeds, or the whole span where none came |
| drift_held_k | the least of the ways (row drift_held, at least 40 K) |
| drift_relock_ok | runs, measured and steepened, in which a loss did not set the loss bit, run band search and lock again, the lock did not hold through the 2 ms at the end, the estimator failed, or a steepened run kept its lock (row drift_relock, 0 is met) |
| drift_relock_us | longest time from the lock flag falling to its rising again (row drift_relock_time, printed) |

drift_held has a limit of 40 K rather than being printed only. It is the figure the datasheet gives, and the fine range is sized for 40 K, so a run that loses lock inside 40 K must fail here as it would in temp_hold.

## Results at the measured drift

Model on the block files of tests/cases (bench model, 21 December 23:29 to 23:30 UTC, extracted pll_vco, other blocks schematic), `pll_model rows --only relock`, commit aa40549, 13 to 15 s of CPU a corner:

| Corner | N, band found | Way | Span | Code at the start, at the end | g at the start, at the end | Losses |
|---|---|---|---|---|---|---|
| tt | 12, 15 | up to 125 °C | 98 K | 137.9, 150.0 | 1.50, 1.40 | 0 |
| tt | 12, 15 | down to -40 °C | 67 K | 137.9, 144.4 | 1.55, 1.66 | 0 |
| ss_hot | 20, 31 | down to -40 °C | 165 K | 212.9, 186.0 | 0.85, 1.09 | 0 |
| ff_cold | 16, 14 | up to 125 °C | 165 K | 123.4, 51.8 | 1.61, 2.18 | 0 |

The lock held the whole range at every corner, so drift_held_k reads 67 K at tt (the shorter way) and 165 K at ss_hot and ff_cold, each the span rather than a loss. g follows the ring's slope along the codes, from 1.61 to 2.18 at ff_cold. At ss_hot the converged flag fell and rose 33 times over the ramp without any loss, and it was low before the ramp in one seed as well. We have not traced that further. At ff_cold the band search finds band 14 where the block file predicts 13.

## Results with the drift steepened

| Corner, way | Steepened | First loss | Code at the loss | Relocks (band, time) | At the end |
|---|---|---|---|---|---|
| tt, up | 19.3 times | 68.5 °C (41.5 K) | 255 | 15 to 16 in 12.54 us, 16 to 20 in 12.54 us | band 20, code 233 |
| tt, down | 30.8 times | -3.8 °C (30.8 K) | 255 | 15 to 16 in 12.54 us, 16 to 21 in 11.18 us | band 21, code 188 |
| ss_hot, down | 17.2 times | 1.5 °C (123.5 K) | 0 | 31 to 27 in 12.54 us | band 27, code 61 |
| ff_cold, up | 3.1 times | 63.5 °C (103.5 K) | 0 to 1 | 14 to 5 in 11.18 us | band 5, code 56 |

Both seeds of each way gave the same losses. Every loss set the loss bit, ran band search and locked again, and every run held lock through its 2 ms at the end, so drift_relock_ok reads 0 and drift_relock_us 12.54 us at tt and ss_hot and 11.18 us at ff_cold.

## Reading the runs

At tt up, the code sat at 255 for 112 cycles, so a whole lock window saw the rail and lock fell. The loss bit rose on the next cycle with the sequencer in band search, which held the code at 128 and walked the bands 16, 24, 20, 18, 17, 16, 17, 16 in 5.5 us. Acquisition ran 4.5 us, and the lock flag came 2.6 us into tracking, 12.54 us after the loss. At ss_hot and ff_cold the code rode the bottom rail for about 365 us, stepping between 0 and 1 under the modulator, so no window was wholly at the rail. Lock fell when the divider's count slipped.

The relock lands in the band nearest code 128, several bands away where the band steps are fine (9 bands at ff_cold, 4 at ss_hot). With a fine range of about 36% of the frequency, the code reaches its rail only once the ring has moved by about half of that, and band search then picks the band that puts the ring back at mid-scale. The converged flag holds through band search and falls when the estimator restarts 2048 cycles after the lock. It rose again 1679 us after every lock, which is the whole ladder (2048 + 65536 cycles to the last gear, then four 4096-cycle windows), and g settled at the new band's gain (ss_hot 2.28 before the loss, 1.59 at -5 °C in band 27).

The steepening shows the margin at the measured drift. Since the steepened ramp asks twice the headroom, a drift about half the steepening, about 1.6 times the measured one, would rail the code at 125 °C at ff_cold, and 8.6 to 15 times the measured one at ss_hot and tt. A fine range about half as wide therefore is likely to lose lock inside the range at ff_cold, where the case above shows the relock that follows.

# Loop model: temperature drift after lock

The model's other rows run at the corner's own temperature. A die that warms or cools after lock moves the ring, and with the first cut's bias (about +0.29 %/K) a 40 K drift uses up the DAC's span. The drift cases therefore lock the loop at the corner's temperature, enable the estimator, and then move the DAC and the ring to their tables at the lock temperature plus or minus 40 K.

## What the bench measures

Bench model writes the tuning path's transfer again into the blocks file, with the header's `.temp` moved by +40 K (keys with `_warm`) and -40 K (`_cool`), on each side that stays inside the specification's range of -40 to 125 C. The bias, DAC, filter and V-to-I share the deck, so the bias currents drift with the DAC and the ring as they would on the die. Each set holds the DAC's table over every code and the ring in one band at the five codes of the table. The band is the lock band of the N whose lock code (as the table predicts it) lies farthest from mid-scale, written as drift_n. At ss_hot it was N = 16 (band 24, code 105.8).

The model moves from the nominal tables to the drifted ones linearly over 10 ms, holds 1 ms, and counts lock losses and codes at a rail from the start of the ramp. A band that the tables do not hold, which the loop reaches only after a relock, is the nominal band scaled by the ratio of the two tables in the measured band. The filter's poles, the detector and the divider stay at the lock temperature.

| Figure | Meaning |
|---|---|
| temp_hold_lost | runs of the two in which lock was lost or the code reached 0 or 255 (0 is held) |
| temp_warm_back_..., temp_cool_back_... | the run back from the one side, where the other is outside the range |
| temp_warm_end_code, temp_cool_end_code | mean code over the last 1000 cycles |
| temp_warm_lowest_code, temp_warm_highest_code (and cool) | extremes from the start of the ramp |
| temp_warm_end_code_without_device_noise (and cool) | the same run without device noise |

Every corner runs two drifts. At tt they go from 27 C to 67 C and to -13 C. At ss_hot the warm side would be 165 C and at ff_cold the cool side -80 C, outside the range, so those corners measure their one inside side (85 C and 0 C) and run from the corner to it and back: the back run locks on the side's tables and moves to the corner's.

## Ramp length

We first ramped over 1 ms. At ss_hot (schematic, circuit files of 20:03 UTC) both runs then lost lock, 4 and 1 times with device noise and 9 and 10 times without it, while the codes stayed between 81 and 191. A ring that moves 12% in 1 ms needs the integral to move about 0.002 code a cycle, more than half of its largest step at g = 1 (0.0037 code a cycle), so the detector's signs lean one way through the whole ramp. We take that to be why the lock detector dropped lock, but did not trace it further. A die takes milliseconds or longer to warm by 40 K, so we ramp over 10 ms, where the case measures the DAC's range rather than the loop's slew. Over 10 ms the same blocks file gave:

| Run (ss_hot, model on bench model's blocks, schematic) | Ring at code 128 | Start code | Codes from the ramp on | Lock losses | End |
|---|---|---|---|---|---|
| warm, 125 to 165 C | +11.7% | 105.3 | 0 to 174 | 1 | rails at 0, relocks in band 21, code 158.7 |
| cool, 125 to 85 C | -11.0% | 105.9 | 104 to 223 | 0 | held, code 220.2 |

So temp_hold_lost reads 1 at ss_hot. The warm run rails as the review of the first closed loop predicted, because the bias current and the ring follow the temperature. The figures move with the bias repair, and the row measures whatever the circuit does.

At tt the circuit files of 21:29 UTC, with the bias repair's doubled starving current, put the lock point farthest from mid-scale at N = 20 (band 15, code 142.7). The ring at code 128 moved +15.5% warm and -16.0% cool over 40 K.

| Run (tt, bench model at 21:29 UTC, schematic) | Start code | Codes from the ramp on | Lock losses | End |
|---|---|---|---|---|
| warm, 27 to 67 C | 142.7 | 29 to 144 | 0 | held, code 30.9 |
| cool, 27 to -13 C | 142.8 | 83 to 255 | 1 | rails at 255, relocks in band 17, code 154.7 |

temp_hold_lost reads 1 at tt, and the runs without device noise end within 0.1 code of the same figures. The repaired bias moves the ring more over temperature than the first cut did, so the row now misses at the cold end.

At ff_cold the circuit files of 20:44 UTC, partway through the bias repair, ran band 31 at 2.5 to 3.4 GHz, and the lock point farthest from mid-scale was N = 12 in band 0 at code 51. The ring at code 128 moved +20.2% warm and -32.4% cool, and the loop found no lock at N = 12 before the drift, with or without device noise (cold start at N = 12 also never locked there), so both runs count as lost. Those figures say more about that state of the circuit than about drift.

## A side that will not simulate (superseded)

At ss_hot with the circuit files of 22:00 UTC, the warm ring deck at 165 C stopped with "Transient op failed, timestep too small", and the whole bench failed with it, so every model row at ss_hot went unmeasured. A side past the specification's range that ngspice cannot run is now written with its temperature and no tables, and the model counts it as lost, so temp_hold_lost cannot pass on it. A side inside the range that fails still fails the bench. We tested this on the model with the ss_hot blocks file of 20:03 less its warm tables, and have not yet rerun the bench.

Since the bench measures only the sides inside the range, this case no longer arises, and ss_hot's warm side at 165 C, counted as lost in the CI run on commit 17ef19a, is no longer run.

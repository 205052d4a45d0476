# Bring-up: a target out of the ring's reach shows nothing for 375 us

## What was seen

The bring-up case for a lock that never comes runs the tt blocks file with every ring table halved (`tests/cases/bringup/blocks_slow_ring.txt`), so band 31 reaches 682 MHz at code 255 and N = 16 asks for 800 MHz. lock_detect reports a code held at a rail before lock, but it is slow to get there. A design-time run of the model on that file (pll_ctrl with eight taps, seed 1, 2 ps of reference jitter, reset released and left alone) showed otherwise:

| Cycle after reset | State | Band | Code | Loss of lock |
|---|---|---|---|---|
| 64 | band search | 16 | 128 | 0 |
| 270 | acquire | 31 | 192 | 0 |
| 494 | track | 31 | 213 | 0 |
| 10000 | track | 31 | 236 | 0 |
| 18735 | band search | 31 | 255 | 1 |
| 38174 | band search | 31 | 255 | 1 |

The loop waits in tracking for about 18,200 cycles (365 us) before the code reaches 255 and the rail check reports the loss, and then repeats the same path every 19,400 cycles or so. Status reads state 4 with lock and loss of lock both clear for the whole first 375 us.

## Cause

With the ring 15% slow the divider slips a reference period every few cycles, and the detector's signs nearly average out over each beat. The integral path gets only the small net push of the beat (about 0.0025 codes a cycle here), so the code creeps from the 192 that acquisition starts at towards the rail rather than running there. The note "Relock left beating after the acquisition gears" describes the same lack of a way out of tracking for a loop that beats near its lock point.

## Fix

The bring-up code does not wait for the logic to give up. Every wait for lock is a count of reference cycles (5000 by default, five times the specification's cold start), and a time-out returns with control and N put back as found. `pll_recover` requests one relock of its own when the sequencer's relock has not locked within that count, which is also the way out for a loop whose count is right but whose phase never settles.

The logic now gives up by itself as well (see "Lock detection waited forever for a lock out of reach"). In the same bring-up case the loss of lock comes 257 cycles into the first tracking, the sequencer searches again eight times within the 5,000 cycles, and the time-out reads status 0x222 (band search, loss of lock, band 31 still slow). The code reports that flag as `PLL_ERROR_ABOVE_RANGE`, and band 0 still fast as `PLL_ERROR_BELOW_RANGE`, in place of `PLL_ERROR_LOCK_TIMEOUT`.

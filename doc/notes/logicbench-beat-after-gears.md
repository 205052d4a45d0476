# Relock left beating after the acquisition gears

## What failed

In the logic bench's loss-and-recovery case (pll_ctrl as it stood at about 16:00 on 2026-12-20, in the event-driven model, the provisional tt blocks file without device noise, 2 ps reference jitter, seed 1), the ring frequency was stepped up 5% after lock. Lock dropped within one window and band search moved from band 21 to band 20, as it should. The gears then left the integral at 118.3 codes, while the same step in another run locked at 115.4 on band 20. The loop stayed in tracking without the lock flag for the whole 1 ms that the case waits, with the integral swinging between 118.0 and 118.7 every 6 us or so.

The same thing delayed the frozen relock from N = 16 to N = 20 to 170 us and 412 us in runs with a little device noise, where the noise eventually pulled the loop in. With the tt blocks file that bench model wrote at 15:51 on 2026-12-20, with its noise lines removed, the frozen relock never locked: g was frozen at 5.68, band search found band 27 as it should, and the gears left the integral at 127.1 codes against the lock code of 139.5, where it stayed for the whole 1 ms.

## Cause

Three codes at N*KT of about 20 ps a code is about 60 ps of divided period a cycle, so the divider slips a whole reference period every 300 cycles or so. Over such a beat the detector's signs average to nearly zero and the integral path gets no net push. The only pull-in a bang-bang loop has is the proportional step (beta/g, 0.12 codes at g = 1, about 2.5 ps a cycle), far less than the 60 ps it would have to overcome. lock_detect rightly refuses lock, because the windows count 63 divider edges, but it only reports a loss once locked or with the code at a rail, and the sequencer waits in tracking with no time limit. Nothing starts the gears again.

The gears shift the steps beta/g and alpha/g, so their reach shrinks with g. The sequencer's gear 8 gives a 31-code proportional step and about 31 codes of integral travel at g = 1, but only about 5 codes at g = 5.7, so a relock with a large frozen g cannot pull in the 11 codes that a new band leaves.

## Since

The sequencer of 16:27 holds the gears at gear 2 in tracking until lock. With it the same loss-and-recovery run locked again 38.1 us after the step, and the frozen relock, with g frozen at 5.61 this time, locked in 20.2 us, so the loop is no longer left beating in these runs. Both are still over the 20 us that the bench holds a relock to, there is still no way out of tracking if lock never comes, and the gears' reach still shrinks with g.

## Fix

None in the bench, which reports the case as a miss. The logic needs a way out of tracking when lock does not come, for example a loss when the count is wrong in a run of windows while waiting for lock, or a limit on the time in tracking before lock that restarts the gears or the band search. The gears should also end with a residual frequency error that the proportional step can pull in, whatever g is, for example by gearing steps taken at g = 1 rather than at the frozen g.

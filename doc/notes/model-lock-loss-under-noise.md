# Loop model: lock dropped by the detector sum while locked

## What failed

Two rows of the model lost the lock flag in loops that were phase-locked:

- At a 1-code quantizer step, the freeze test's supply ramp (1.80 to 1.71 V over 2 ms, about 41 codes of lock-code travel in the provisional tables) dropped lock near the end of the ramp with the phase error a few ps. The relock found band 22 at the lower supply, left the integral about 5 codes from its lock point and had not locked again 1 ms later.
- With device noise in the blocks file, every calibrated run lost lock within a few hundred microseconds and relocked. With the tuning path's noise from the noise note at tt (bias and V-to-I mirrors about 5600 and 8000 Hz^2/Hz white), the loop never held the lock flag for a whole measurement window, and cold start took 0.4 to 1 ms.

## Cause

lock_detect drops lock when the magnitude of the detector's sum over a 64-cycle window reaches its loss limit (48 when these runs began, 56 now). Every loss we traced had exactly 64 divider edges in its window and a sum of 56 to 62. A locked bang-bang loop only alternates when nothing pushes its integral path. While the supply ramps, the integral must climb 0.0004 codes a cycle, and its step alpha/g is 0.0037/g codes, so at g = 5.1 (1 code) the sign must lean 55% one way, a mean sum of 35 with the window's own spread on top. At 2 codes g is 3.4 and the lean is 37%, which kept lock. Under ring noise the signs are correlated over the loop's time constant, so the sum's spread is several times the 8 of a random sign: with the provisional noise of an earlier run (about 100 Hz^2/Hz white, 1.3 ps a cycle of free-running jitter) 6% of the 64-cycle sums reached 48, and none did without noise. With the ring's noise from the tt noise run and the tuning path's a hundred times lower (2 ps a cycle), 200,000 cycles at 2 codes saw 12 losses at the limit of 56. After such a loss the relock had not locked again 200 us later, with g kept at 1.9 from before. The tt noise keys give about 15 ps a cycle, which a loop with picosecond steps cannot follow at all.

## Fix

None in the model, which reports what the circuit does. The rows no longer refuse a window that loses the flag: each row is measured over its stated windows and prints its lock losses and relocks beside its figures (the note on the event-driven loop model). The loss limit of 56 now needs two windows in a row, and the count and rail checks still act at once. With the tt noise keys of the block benches the loop still loses lock every few thousand cycles (the note on cold start), so the rows at tt there describe a loop that does not stay locked. The tuning path's noise is the design review's finding A1.

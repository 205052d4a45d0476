# Lock detection waited forever for a lock out of reach

## What failed

In the bring-up case where the ring cannot reach the target (the tt blocks file with every ring table halved, N = 16), status read tracking with no lock and no loss when the bring-up code's 5,000-cycle wait ran out at cycle 5,023. In a model run from reset the first loss of lock came at cycle 18,735, when the code reached 255 (see the note "Bring-up: a target out of the ring's reach shows nothing for 375 us"). Status gave no sign that band search had ended on band 31 still counting slow.

## Cause

Before lock, lock_detect reported a loss only for a code held at a rail for a whole window. A loop beating a few percent off its target keeps the sign sum near zero, so its integral creeps towards the rail and takes hundreds of microseconds to get there. band_search did flag a search that ended on an end band short of the target, but only the integral's start value used that flag.

## Fix

Before lock, lock_detect now also reports a loss after four windows in a row whose count is not 64. A window with the right count breaks the run, and so does a disable. The loss sets the sticky status bit and sends the sequencer back to band search, as a loss after lock does. pll_ctrl keeps band_search's end flags from one search's done to the next and shows them in status bits 9 (band 31 still slow) and 10 (band 0 still fast), read as 0 while manual band is set. A loop that locks high on band 31 also shows bit 9 (ss_hot, N = 20, code 212), so the flag is a cause to report after a time-out and not an error by itself.

In the logic bench on the tt file with the ring scaled 49.8% slow (`lock_never_comes_slow_tt`, model, extracted tt blocks), the loss came 257 cycles into the first tracking and the sequencer then searched again every 687 cycles (13.7 us), with status 0x232. The bring-up code now returns `PLL_ERROR_ABOVE_RANGE` or `PLL_ERROR_BELOW_RANGE` when a wait for lock runs out with one of the flags set. The change adds 59 cells in `make synth` (23,346 against 23,287). `pll_model rows` on the tt and ss_hot blocks files in tests/cases printed the same rows with this logic as with the logic of ba8df83, so no run there met the new condition.

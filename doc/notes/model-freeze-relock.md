# Loop model: the freeze test loses lock and does not relock

In the freeze test the loop is calibrated at the higher supply, frozen, and the supply is ramped to the lower over 2 ms while the PI path keeps tracking. Frozen, g stays near the corner's G (6.0 at ss_hot, 5.8 at tt without device noise), so the integral path's steepest slew is alpha/g, 0.000625 codes a cycle.

## What failed

With the bench model's ss_hot file and with the tt file less its noise keys, freeze_return_pct and freeze_drift_pct printed 100 because the frozen and restored windows had no bandwidth. The lock flag fell once in the ramp (freeze_lock_losses = 1) and never rose again (freeze_relocks = 0) in the following 5.6 ms.

## Causes

The loss came about 4 us into the ramp at ss_hot. The lock code moves 0.0004 codes a cycle or more, which is 64% or more of the integral's slew, so the phase goes to one side and the sign sum reaches 64 in two windows in a row. The phase error was then only +26 ps and the count was exact. With the sum taken out of the loss condition (a copy of lock_detect), the tt freeze test kept lock and read freeze_return_pct 4.39 and freeze_drift_pct -5.31, but at ss_hot the ramp outran the integral and the loop slipped a cycle 85 us into the ramp, so that corner's ramp needs more than the frozen loop can slew.

The relock never completes because the acquisition gears scale with 1/g. The loop filter shifts alpha/g and beta/g left by the gear, so with g = 6.0 the top gear's proportional step is 5 codes and its integral reaches about 5 codes, not the 31 codes that the sequencer's comment counts at g = 1. Band search picked band 22 again with a lock code near 145, 17 codes from the 128 the integral is loaded with. The gears left the integral at 130.06 and the loop beat at about 0.3% for the rest of the run, with the sign sum near zero and the integral still. This is the beat of the note on a relock left beating after the acquisition gears, made certain here by the small steps of a calibrated g.

## Fix

None in the model. Two changes in the logic would address it: acquisition gears whose reach does not shrink with g (steps from g preset's reciprocal during acquisition, or a top gear raised by log2 of g), and a loss condition on the count and the rails alone, as lock_detect's own comment says a slip shows in the count first. The slew that the ss_hot ramp needs is a matter for the loop's coefficients or the supply sensitivity of the ring.

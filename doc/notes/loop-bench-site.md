# The loop bench stopped at every corner on a name left behind

## What failed

A whole CI run on the commit that moved the loop bench's lock-point search into one function
(lock_point) ended in SIGNOFF FAIL with a failure of the specification's check. Design runs of bench loop at
tt, ss_hot and ff_cold on 21 December stopped after the preset search with
`NameError: name 'site' is not defined`, so every loop row (lock_typical, lock_corners, model_agreement,
reference_spur, analog_power, loop_count, loop_sign) was unmeasured at every corner, which sign-off counts
as a failure.

## Cause

The refactor built the block site (the corner's header, netlist, supply and temperature for the block
runs) inside lock_point and returned the DAC, band and preset, but main still used the site afterwards
for the filter's poles and the detector's offset. The bench's own tests exercise its measurement code on
recorded waveforms and never run main, and the bench itself was not run on that commit before CI.

## Fix

lock_point returns the site with the rest, and main takes it from there. The three corners were run
again before CI.

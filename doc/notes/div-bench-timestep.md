# Divider bench stalled at ss_hot

## What failed

`signoff sim signoff/pll.toml div --corner ss_hot` stopped its 1 GHz transient at 145.7 ns with "Timestep too small; time = 1.457e-07, timestep = 2.5e-23: trouble with node vn0#branch". Every N after that point was counted as wrong (ratio_errors = 7), while the 1.6 GHz transient of the same run was correct for every N.

## Cause

145.7 ns is a falling corner of the clock source and also a multiple of the 20 ps time step. The stall went away when either the time step (19.9 ps) or the source delay (0.213 ns) was changed, and with gear integration or trtol=1, so we read it as two breakpoints a rounding error apart rather than a fault in the circuit. The node that ngspice named has nothing happening at that time.

## Fix

The clock source starts at 0.213 ns and the other sources of the bench start at 0.3137 and 0.37 input cycles, so none of their corners falls on the 0.02/fin step grid at either frequency. The same command then ran to the end with ratio_errors = 0.

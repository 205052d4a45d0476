# Lock flag one cycle into a relock

## What failed

In tests/rtl/pll_ctrl_tb.sv, a write of a new N moved the sequencer to band search while the lock output stayed high for one more cycle, so the bench read lock in state 2. The register map allows lock in state 4 only.

## Cause

lock_detect cleared its lock register on the edge after its enable fell, one cycle after the sequencer left tracking.

## Fix

The lock output is the lock register ANDed with the enable (state 4), so it falls in the same cycle as the state.

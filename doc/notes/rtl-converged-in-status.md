# Status showed converged through a relock and beside failed

## What failed

tests/rtl/pll_ctrl_tb.sv forces the estimator's converged flag high. With the pll_ctrl of ba8df83, status read converged while the estimator's failed flag was also forced high, and read converged during a relock's band search.

## Cause

gain_lms changes converged only while it adapts or restarts. The sequencer holds the estimator off from the start of a relock until 2048 cycles after the new lock, and the estimator stops adapting once it has failed, so in both cases the flag keeps the value it had before. pll_ctrl passed it to status unchanged.

## Fix

pll_ctrl shows converged only while the estimator runs (its enable bit and the sequencer's estimating) and failed is clear. The estimator's own flag is left as it is, since the restart at the next enable clears it anyway.

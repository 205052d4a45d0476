# Loop model: C++ filter and modulator no longer matched the logic

## What failed

The bit_true case of `make test-estimator`, which runs the C++ loop filter and modulator beside the Verilated loop_filter and dsm, reported 39,999 mismatches in 40,000 cycles from cycle 0.

## Cause

The logic had changed while the model was written. dsm now truncates to the quantizer grid and feeds the dropped remainder back (eps is minus the remainder, and s is formed from the two remainder registers), and loop_filter now takes up its serial products beta/g and alpha/g at slot 0, 16 cycles after it sampled them, and adds alpha/g and beta/g as one step for the word.

## Fix

model/modulator.h and model/loop_filter.h follow the current logic. The case now reports no mismatch, and it will fail again if either block changes without the model.

# Loop model: two Verilated estimators deadlocked when destroyed

## What failed

`build/estimator/estimator_test` stopped with no CPU load in its first eight-tap case. A backtrace showed the main thread waiting on a mutex inside `VerilatedScope::~VerilatedScope`, called from the destructor of the eight-tap model.

## Cause

The taps carried a `verilator public_flat_rd` comment, which makes each model register scopes with a VerilatedContext. The eight-tap and one-tap models each had a context of their own, and the hang came when the second of them was destroyed. We did not trace which context held the stale scope. A single model in the divider case, created and destroyed seven times, never hung.

## Fix

The comment was removed. The model reads the taps from the root structure (`rootp->gain_lms__DOT__taps`), which Verilator keeps because the taps are registers, and no scope is registered. Every case now runs, and the whole test takes about 3 s after the build.

# Gain estimator: g moved once after freeze

## What failed

The freeze case of `make test-estimator` counted 120,000 cycles in which the taps, g or 1/g differed from their values when freeze was set. The taps and 1/g held, but g changed by one or two codes at the first frozen edge and kept that value.

## Cause

g was a register loaded from the sum of the taps, so it followed the taps one cycle late. The last tap update before freeze reached g only at the first frozen edge.

## Fix

g is now the clamped sum of the tap registers without a register of its own, so it holds exactly when the taps hold. The serial divider already sampled g at the start of each 32-cycle slot, so 1/g is unchanged by this. The freeze case now counts no changed cycle.

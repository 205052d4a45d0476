# Estimator failed when started at lock

## What failed

In the loop model, with the estimator's enable bit written in the cycle after the lock flag rose, gain_lms set its failed flag within its first cycles and g stayed at g preset. Runs that waited 2000 cycles after lock calibrated normally. This was seen in the model's runs of the Verilated pll_ctrl, and not reproduced in the Icarus bench, whose ring has no noise.

## Cause

At lock the loop is still settling from the acquisition gears, and the estimator's high-pass states still carry the gears' large code swings (their time constant is 256 cycles). The estimator starts at its largest step size, so that transient can push a tap to its rail.

## Fix

The sequencer now starts the estimator 2048 cycles (41 us) after the lock flag first rises in tracking, whether its enable bit was set from reset or written later. Lock, the cold start and the lock flag are not delayed. The delay is EstimatorDelay in rtl/sequencer.sv.

# 1/g kept its old value after a reload under freeze

## What failed

In tests/rtl/estimator_tb.sv a tap reload while freeze was set loaded the taps and g from g preset 1.25, but 1/g still held the reciprocal of the trained g after 100 cycles.

## Cause

Freeze blocks the divider's result, so that 1/g holds with the taps. The reload lasted one cycle, and the division it started finished while freeze still blocked the result.

## Fix

A load from g preset now sets a refresh flag that stays until a division of the new g has been taken, and the result is taken under freeze while the flag is set. The flag is cleared when the estimator adapts, because then the divider runs as usual. After a reload, g and 1/g read the preset and its reciprocal within 20 cycles, frozen or not.

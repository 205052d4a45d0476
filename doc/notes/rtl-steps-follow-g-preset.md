# Loop steps slow to follow g preset

## What failed

A new g preset must reach the loop filter's steps within 48 cycles. In the tree as it stood, the serial divider took g at the start of each 32-cycle slot and finished 17 cycles later, and the loop filter took 1/g at the start of each 16-cycle product and used it 16 cycles later. By counting slots, a write could wait 32 + 17 + 16 + 16 = 81 cycles. This was found by analysis of the slot timing, not in a run.

## Fix

While the taps follow g preset (before the first enable, while the estimator is off, after a failure or a reload), a preset that differs from the divisor starts a new division at once. gain_lms flags each new 1/g (g_inv_updated), and pll_core uses that flag to restart the loop filter's product with the new 1/g, so the steps change 17 cycles later. At gear 0 and with no restart the filter's timing is as before, so the C++ model of loop_filter stays bit-true when driven the same way. The worst case over 32 write phases is now 38 cycles in tests/rtl/core_tb.sv and in pll_ctrl.

# Band search one band off

## What failed

The first band_search ran successive approximation on windows of 16, 16, 16, 32 and 64 cycles and then counted the neighbour of the result on the far side of the target, keeping the nearer of the two. In its Icarus bench (bands 3.7% apart from 450 MHz, N = 18, target 900 MHz) it returned band 20, 30.7 MHz off, while band 19 was 2.6 MHz off.

Seen in tests/rtl/band_search_tb.sv.

## Cause

A window of W cycles counts floor or ceiling of W times the frequency ratio, so a band up to one count fast (6% at 16 cycles) can read exactly W and pass as not too fast. The error is one-sided, because a slow band never counts more than W. Band 20 (3.4% fast) passed on a 16-cycle window, every later trial was above it, and the final comparison looked only at band 21.

## Fix

The last bit is now decided on 32 cycles, and the result is then counted over 64 cycles. If that count is not exactly 64, we step one band towards the target and count again, keeping the nearest band seen, until a band lands on the other side or gets no nearer (at most four 64-cycle counts). A search takes 204 to 272 cycles in the bench, up to 340 in the worst case, against about 210 in the plan's cold-start budget. The bench now requires the nearest band wherever the two nearest differ by 1.5 counts of 64 or more.

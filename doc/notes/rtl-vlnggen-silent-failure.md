# vlnggen leaves no library and exits 0

## What failed

The first d_cosim build of pll_cosim with `-GALPHA=8192` produced no pll_cosim.so, yet `ngspice vlnggen` returned 0. Verilator had stopped on WIDTHTRUNC, because a plain decimal -G value is a 32-bit constant and the parameters were declared 16 and 24 bits wide.

Seen in a private build of the smoke deck's library.

## Cause

The script runs Verilator through `shell` and quits on failure without an exit status.

## Fix

The wrapper's presets are now integer parameters, sliced to their port widths inside, so any decimal -G value is accepted. The make rule removes the library before building and fails when none was made, printing vlnggen's log.

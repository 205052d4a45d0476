# Full adders in the estimator's FIR

## What failed

The first run of the logic through the stock flow used the platform's defaults for synthesis: ABC's
area script, with every adder that Yosys extracts mapped onto the kit's full-adder cells
(sky130_fd_sc_hd__fa_1). After placement the worst setup slack at the slow corner (ss_100C_1v60, 5%
derate) was -9.7 ns, on the path from the estimator's regressor history into prediction_error, and
326 endpoints were still failing after the clock tree. Timing repair moved the worst slack by less
than 0.3 ns in over a thousand iterations.

## Cause

The FIR sums eight products of a 15-bit tap and a 13-bit regressor sample in one cycle. Yosys maps
the sum of products as an array of full adders, and the worst path went through twelve fa_1 sums in
series before the final carry chain. At the slow corner one fa_1 takes 1.1 to 1.4 ns from input to
sum, against about 0.35 ns for an xor2, so the adders alone took 14 ns of the 20 ns period. Resizing
cannot recover that, because the kit has no fast full adder.

## Fix

The flow now leaves the adders to ABC (ADDER_MAP_FILE empty) and runs Yosys's booth and arith_tree
passes (SYNTH_ARGS = -booth -arith_tree): Booth-encoded multipliers with half the partial products,
summed in 4:2 carry-save trees with a prefix adder at the end. We compared the options on the
synthesised netlist alone, timed at the slow corner with no wires and before any buffering, which
reads a few nanoseconds optimistic but ranks them fairly:

| Synthesis | Yosys time | Cells | Area (um2) | Worst slack through the estimator |
|---|---|---|---|---|
| fa cells, ABC area script (platform default) | 1:14 | 20,445 | 180,636 | -8.24 ns |
| fa cells, ABC speed script | 1:17 | 18,038 | 179,978 | -9.50 ns |
| gates, ABC speed script | 4:01 | 27,650 | 215,512 | -0.31 ns |
| gates, ABC area script | 1:05 | 37,050 | 204,669 | +5.56 ns |
| gates, ABC area script, booth and arith_tree | 1:54 | 32,129 | 183,345 | +6.71 ns |

The last one is kept. It has the best slack, and of the two that meet the period it has the fewer
cells, which matters because the router's time grows with the cell count. The flow hands ABC the
SDC's period (20) as its delay target, which ABC reads in picoseconds. We did not study why the speed
script did worse than the area script on this design.

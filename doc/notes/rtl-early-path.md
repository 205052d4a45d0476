# Detector bit to code register too slow

## What failed

The detector bit is retimed on the falling reference edge, so it has half a cycle (10 ns, less the retiming flop and the derate) to reach the code register. In the first loop_filter and dsm it went through two saturating adds in series and then the modulator's three-operand add, all ripple-carry. A Yosys netlist of pll_core timed with OpenSTA against sky130_fd_sc_hd__ss_100C_1v60 (20 ns clock, early arriving 10.5 ns after the rising edge, no sizing or buffering) gave an arrival of 42.4 ns, a slack of -22.5 ns.

This was a private run on a Yosys netlist, not the flow.

## Cause

Every add hung off early. Yosys mapped the three-operand add to a chain of full adders and the others to ripple-carry units, at about 0.8 ns a bit with the unit-size majority cell at that corner.

## Fix

The loop filter now forms both outcomes of the cycle (integral and word for early = 0 and 1) from registers, and early only selects one. The word is one saturating add of (alpha + beta)/g, because saturating twice in the same direction equals saturating once. The modulator feeds back its last two remainders, so its add is one carry-save row and one carry-propagate add, and s is formed from registers.

With the Kogge-Stone carry unit that the stock flow maps adders to, the same run gives 9.8 ns from early to the code register (slack -0.8 ns unsized, with a fanout of 32 on one unit-size gate), and -1.3 ns register to register. The flow's sizing and buffering must close the rest. Its slack rows judge it.

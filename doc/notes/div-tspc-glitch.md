# Divider flop output dipping through mid-rail

## What failed

The first pll_div used the plain nine-transistor TSPC flop, with the clocked nmos of the third stage next to the output and both third-stage nmos 0.84 um wide. Whenever a flop held qb high across a clock edge, qb dipped below half the supply for a moment. In a private ngspice run of the schematic at ss_hot (1.71 V, 125 C), 1.4 GHz input and N = 20, qb of the last stage crossed mid-rail 110 times in 75 ns where 10 crossings were due. The count was still right, because the output inverters filtered the dips, but every dip burned power and a slower corner could have passed one on to div_out.

## Cause

The third stage is precharged through y during the low clock phase. At the rising edge its clocked nmos turns on before y has been pulled down by the second stage, so for a few tens of picoseconds both third-stage nmos conduct and discharge a qb that should stay high.

## Fix

The clocked nmos now sits at the rail with the y-gated nmos next to qb, the two third-stage nmos are 0.42 um, and the second-stage nmos are 1.5 um so that y falls faster. In private runs of the same kind with N = 20, the dip now stops at 1.49 V at ss_hot (1.4 GHz), 1.56 V at tt (1 GHz) and 1.62 V at ff_cold (1.6 GHz), and the final divider still divides by 19 at 2 GHz at ss_hot. The weaker third stage makes a rising q slower, so div_out is taken from qb10, whose rise is the fast edge of the flop.

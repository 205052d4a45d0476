# Output buffer duty off by 5%

## What failed

The first pll_obuf gave an output duty of 55.6% at ss_hot with a 50% input (1 GHz pulse, 50 ps edges, 100 ohm source, 200 fF load), and changing the pmos/nmos ratio of every stage together barely moved it (53.4 to 57.1% for ratios from 3.6 to 1.6). The duty at each inner node showed that the third stage alone shortened its high time by 3.8%.

This was seen in a private ngspice run of the schematic at ss_hot, 1.71 V, 125 C.

## Cause

In the kit's device subcircuits, w is the total width of all fingers, not the width of one finger. The third stage's pmos was written with nf=2 and the width of one finger, so it had half the intended width and a slow rising edge.

## Fix

The multi-finger devices now give the total width in w, and their junction areas and perimeters are computed from the finger width (w/nf). With the width corrected and the first two stages doubled against mismatch, a common ratio of 2.5 puts the duty at 50.1% at ss_hot, 50.7% at tt and 51.0% at ff_cold from the same private run.

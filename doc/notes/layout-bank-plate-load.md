# Layout: the bank's bottom plates load the ring at the top band

With the unit-cell bank every bit has one keeper pair for each unit, so an open bit's bottom plate follows its ring node closely, and the plate's wiring loads the ring even when no capacitor is switched in. On the first drawing of that bank (bench vco at tt on the extracted cell, `signoff sim signoff/vco.toml vco --corner tt`) band 31 ran at 973 MHz against the 1050 MHz that vco_band_cover asks, and at ss_hot at 861 MHz.

A private run of the same deck on the merged netlist with every parasitic capacitor on c1_0 to c3_4 removed ran band 31 at 1415 MHz and band 0 at 445 MHz (against 974 and 415 MHz with them). The plates' wiring is about 125 fF on each MSB and 25 to 50 fF on each LSB, next to 180 to 200 fF on each ring node.

Two changes of the drawing took only a little of it. The bottom-plate tracks were moved next to the devices, and the bank's devices got a band and channel of their own, under their own stage's columns, with the ring nodes rising to them locally. c1_4 went from 134 to 124 fF and c1_0 from 37 to 25 fF, and band 31 stayed at 973 MHz. Letting the bottom-plate tracks and the band inputs share rows where their spans allow, moving the decode to the bank's left end and the tuning lines' decoupling out of the bank's band shortened the columns' stubs, and band 31 went to 1054 MHz at tt, 945 MHz at ss_hot and 1241 MHz at ff_cold (`signoff run signoff/vco.toml` on commit 08b3b48), so vco_band_cover still misses at ss_hot by 5.5%. What is left is each column's stub across the bank's channel, the tracks that join a bit's columns, and the plates themselves.

Two more private runs on that cell at tt show where the rest of the top band goes. Without the parasitic capacitors of p1 to p3 band 31 ran at 1446 MHz; without those of a1 to a3 and b1 to b3 it ran at 1036 MHz, slower than with them, because the starved nodes' capacitance supplies the inverters' switching charge. The larger lever is in the circuit: keepers weak enough that an open plate does not follow the ring at 1 GHz (the first bank had one keeper pair a bit), or a unit cell whose bottom plate is its own node, so that no track joins the columns of a bit.

The same load sets the bank's steps. A private run of bench vco's deck at tt on the extracted cell of commit 9311954, with vctrl at code 128 and one band a run, read these periods:

| band | 31 | 30 | 17 | 16 | 15 | 14 | 13 | 12 | 3 | 2 | 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| period (ns) | 1.027 | 1.048 | 1.638 | 1.666 | 1.769 | 1.803 | 1.855 | 1.884 | 2.319 | 2.353 | 2.394 |

The mean step is 0.045 ns, and the step from band 16 to 15, where the MSB's 16 units take the place of the 15 of the lower bits, is 0.104 ns, 2.3 times the mean (the design review's finding V5 read 0.161 ns against 0.030 ns). Each open bit adds its plate's wiring through its keepers, and that wiring is about 20 fF a bit plus 4.5 fF a unit, so the four lower bits' plates outweigh the MSB's by about 60 fF, some 2.5 units. Equal wiring for every unit needs the unit cell's own bottom-plate node or keepers too weak to follow the ring.

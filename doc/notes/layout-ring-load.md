# Layout: the drawn ring ran at half its schematic

The devices sit in one row with a channel of metal3 tracks above them and the capacitors above the channel. The first drawing that matched its schematic ran band 31 at 546 MHz where the schematic ran 1199 MHz (benches/vco.sp at tt, vctrl held at 0.91 V in that first version of the bench). Each ring node's track ran the whole 300 um of the ring's stretch of the row.

We took the extracted netlist apart in private ngspice runs of the same deck at tt, band 31. With every parasitic capacitor it ran at 652 MHz, without those on p1 to p3 at 924 MHz, and without any at 1089 MHz. Each ring node carried 195 to 216 fF of wiring: about 55 fF to vss, 65 fF to the bank's bottom plates and 15 fF to its stage's starving node. The schematic had estimated 5 fF, beside a fixed load of 169 fF.

What moved, band 31 at tt with vctrl at 0.91 V:

| change | MHz |
|---|---|
| first drawing | 546 |
| ring devices in one stretch, ring tracks 2 um apart | 638 |
| each bank under its own capacitors | 652 |
| fixed load Cf removed from schematic and layout | 982 |
| keepers of a stage side by side | 1010 |

The fixed load is gone because the drawn wiring now does its job. The tap buffers had also been placed far from the ring, and at ff_cold the first inverter could not drive its 200 um track: t1 swung only from 0.14 to 1.06 V and ring_out stayed high. The tap buffers now sit next to the ring devices.

A fixed vctrl also pulled the res-high corner slow, because vref follows the sheet resistance and vctrl did not. The bench now makes vctrl from the DAC's code-128 current in a copy of R0. With that, band 31 at ss_hot and band 0 at ff_cold came to 1170 and 615 MHz once the starving devices had grown from 280 and 140 um to 360 and 180 um (ring current up by 29%), so band 0 was too fast. A bank unit of 3.5 um in place of 3.0 um slowed band 0 far more than band 31 and gave 1141 and 496 MHz (private runs of the extracted netlist, V-to-I as committed).

With the V-to-I redrawn as the bias section now stands, the committed bench gives band 31 and band 0 at 1249 and 425 MHz at tt, 1137 and 373 MHz at ss_hot, and 1494 and 523 MHz at ff_cold (`signoff sim signoff/vco.toml vco`, extracted). The tuning bench on the extracted ring at tt gives 347.7 to 1376.1 MHz with 66.7% overlap.

# Bias current against temperature

The beta multiplier's current rises about 0.29 %/K (0.34 %/K at ss), and the ring at a fixed starving current runs about 0.2 %/K faster again when warm. Before this change the ring at a fixed band and code therefore moved about 0.43 %/K, so a die that warmed or cooled 40 K after lock moved it by 15 to 25%, which is more than the DAC's span in one band.

## The falling share

pll_bias now feeds its output diode from two sources. The core gives 10 uA (one pmos unit from pg), and a second branch gives 150 uA (at tt, 27 C) that falls with temperature. In that branch a pmos unit from pg biases a wide, long nmos (Xc_gate, 32 units of 8/4) in weak inversion, and an lvt source follower (Xc_fol) holds that nmos's gate voltage across 300 um of n+ diffusion resistor (res_generic_nd, about 30 kohm). The follower's drain current is the gate voltage over the resistor, and a pmos diode mirrors it ten times into the output diode. The gate voltage falls with temperature and the diffusion resistor rises about 0.14 %/K, so the branch alone falls about 0.22 %/K. With one part core to fifteen parts of this branch, every output falls about 0.2 %/K, which cancels the ring's own rise.

Because the mix is made ahead of the output diode, the DAC's reference, the V-to-I's reference and the ring's fixed share all get the same current, so the DAC's span and vctrl - vref still track. The gate-line filter follows the output diode as before, so the new branch's noise is filtered at 1.7 kHz like the core's. A .noise run of the bias alone (tt, lvt receiving diodes as in the DAC and the VCO) gives at the ring's receiving diode 0.12 uV/rtHz at 1 kHz and 33 nV/rtHz at 10 kHz, against 0.36 uV/rtHz and 41 nV/rtHz before, and the same from 100 kHz on (20 nV/rtHz at 100 kHz, 17 nV/rtHz at 1 MHz). The branch is biased from the core, so it needs no start-up circuit of its own, and a small switch holds the follower's gate low while en is low. The follower's loop is compensated by about 1.6 pF of nmos gate capacitance on its gate node. After a 50 mV supply step (private deck, tt 27 C and ss 1.71 V -40 C) the resistor's voltage rises 1.1 to 1.8 mV above its new value, swings 0.4 to 0.6 mV below it about 40 ns later and has settled by 300 ns. That ringing points to a modest phase margin, which we have not measured.

## Results

The ring's frequency at band 15, code 128 comes from a private deck of bias, DAC, filter and VCO with the divider and the output buffer on ring_out, as in the tuning bench (schematic, one ngspice thread a run, the DAC and VCO netlists of 21:42 UTC). Each point is a separate run at that temperature.

| Temperature | Ring before (MHz) | Ring after (MHz) | ibias_dac after (uA) | ibias_vi after (uA) | ibias_ring after (uA) |
|---|---|---|---|---|---|
| -40 C | 688.5 | 981.4 | 183.2 | 11.44 | 22.85 |
| 27 C | 983.0 | 981.2 | 157.8 | 9.85 | 19.69 |
| 85 C | 1206.2 | 979.2 | 139.4 | 8.71 | 17.39 |
| 125 C | 1381.6 | 975.2 | 128.4 | 8.02 | 16.02 |

The currents are DC operating points of the bias alone at tt and 1.8 V into lvt receiving diodes. Before the change the same sweep gave 126.4, 158.2, 183.9 and 200.9 uA for the DAC at the four temperatures. Referred to the ring at 27 C, the drift was +0.43 %/K over -40 to 125 C before and is now -0.004 %/K, with the steepest stretch at -0.010 %/K (85 to 125 C). At ss (1.71 V) the ring moved +0.013 %/K from 85 to 125 C (+0.37 %/K before), and at ff (1.89 V) +0.071 %/K from -40 to 0 C (+0.61 %/K before).

The bias bench (schematic, with the lvt receiving diodes described below) gives bias_startup of 0.30 us at tt, 0.39 us at ss_hot, 0.26 us at ff_cold, 0.39 us at ss, -40 C, 1.71 V and 0.32 us at ff, 125 C, 1.71 V.

Bias power is highest when cold now. The largest figure is 1.02 mW at ff_cold (1.89 V, -40 C), against 0.82 mW there before, while the largest over the range before was 1.34 mW (ff, 1.89 V, 125 C). At tt it is 0.81 mW.

## What did not work

- A resistor across the core's diode lowers the core current and steepens its rise (see the note on the gate-line filter).
- Making the core's own resistor n+ diffusion instead of high_po cut the rise from 0.29 to 0.13 %/K at tt and left the ring at about 0.27 %/K.
- A falling branch with a high_po resistor and an 8-unit gate device fell only 0.09 to 0.12 %/K, because the gate device sat in moderate inversion and its resistor's coefficient is small. The wider gate device (weak inversion) and the diffusion resistor took it to 0.22 %/K.

## Side effects

The process spread of the bias current is smaller than before (148.6, 157.8 and about 173 uA at 27 C at ss, tt and ff), but the corners now see their process without the temperature's help. At ss_hot the bias gives 120 uA where it gave 164 uA, and the ring at band 15, code 128 runs at 714 MHz instead of 906 MHz, while at ff_cold it gives 196 uA instead of 161 uA. The tuning range therefore moves down at ss_hot and up at ff_cold, and up at the slow cold crossing and down at the fast hot crossing, where it was out of range before.

The tuning bench at ss_hot and at the slow cold crossing (schematic, the VCO netlist of 21:52 UTC, 21 minutes on two cores) met every tuning row at both points: 320 to 2681 MHz with 58% least overlap at ss_hot, and 327 to 2672 MHz with 62% at ss, -40 C and 1.71 V, where the ring covered only 133 to 680 MHz before. 1000 MHz falls in band 20 at code 89 at ss_hot and in band 21 at code 139 at the crossing. Much of the wider range comes from the VCO's own changes in the same checkout, so this run does not separate the two.

The tuning bench at tt with its two crossings (tt, 1.71 V, -40 and 125 C; schematic, VCO netlist of 22:15 UTC, 16 minutes on two cores) met every row: 463 to 3391 MHz with 58% overlap at tt, 446 to 3204 MHz with 65% at -40 C and 427 to 3128 MHz with 58% at 125 C. 1000 MHz falls in band 17 at code 113 when cold and in band 16 at code 108 when hot, both at 1.71 V.

The bias bench's receiving diodes are now the lvt devices that the DAC and the VCO use. With the earlier regular-threshold diodes the DAC's sink fell out of saturation when cold, where it now carries its most current, and the bench read 12% low at ss, 1.71 V and -40 C.

At ss and 165 C (the warm end of the model bench's drift case at ss_hot) a private deck found no operating point, both with this bias and with the one before it, so that is not caused by the change.

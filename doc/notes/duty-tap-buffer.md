# Output duty below 45% at ss_hot

## What failed

Bench duty sets the drawn ring to 1000 MHz in band 31 at ss_hot and reads the duty of clk_out into 200 fF. The
nominal run gives 45.03% at 1000.2 MHz, only 0.03% above the specification's lower limit. With mismatch, six of ten
samples fall below 45% (40.91 to 47.93%, sigma 2.12%). Every figure here is from Magic's own extraction of pll_vco
with pll_bias and pll_obuf as schematics (`signoff sim` at ss_hot, seeds 1 to 10, and `--samples 0` for the nominal).

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Duty (%) | 42.57 | 42.40 | 45.32 | 47.00 | 44.10 | 40.91 | 44.81 | 47.93 | 45.20 | 44.87 |
| Frequency (MHz) | 999.99 | 999.95 | 1000.04 | 1000.01 | 999.99 | 999.87 | 999.88 | 999.98 | 999.92 | 1000.77 |

## Cause

The nominal offset comes from the ring's tap buffer. The ring nodes themselves are near 50% (p1 49.7%, p2 49.4%, p3
49.7%) but swing only from 0.02 to 1.62 V, because the starving pmos holds them under vdd. The first tap inverter
(XMt3an and XMt3ap, 1 and 2 um wide) drives the ring_out inverter and its wiring, and at 1 GHz its output t3 swings
only 0.19 to 1.50 V with 53.2% high. ring_out then comes out at 45.9%. pll_obuf was centred on a 50% input with
50 ps edges, and carries the 45.9% to 45.0% on clk_out. These are inner nodes of a nominal run on the merged
netlist with the divider as a capacitor (clk_out 45.10%).

The spread comes from the same small devices. We put a 10 mV offset in series with the gate of each device in turn
(nominal run, merged netlist, the divider as a capacitor) and weighted the duty's change by the device's threshold
spread from the kit's model (see the note on mismatch in the merged VCO netlist):

| Device | Size (um) | Threshold sigma | Duty per mV | Duty sigma |
|---|---|---|---|---|
| XMt3an (t3, nmos) | 1 / 0.15 | 20.4 mV | 0.077% | 1.56% |
| XMt3ap (t3, pmos) | 2 / 0.15 | 10.7 mV | 0.064% | 0.69% |
| XMt3bn (ring_out, nmos) | 2 / 0.15 | 11.2 mV | 0.034% | 0.38% |
| XMt3bp (ring_out, pmos) | 4 / 0.15 | 7.6 mV | 0.033% | 0.25% |
| pll_obuf X1n | 0.84 / 0.15 | 24.3 mV | 0.017% | 0.41% |
| pll_obuf X1p | 2.1 / 0.15 | 10.4 mV | 0.015% | 0.15% |
| pll_obuf stages 2 to 4 | | | | 0.04 to 0.09% each |

Together they give 1.82%, against the 2.12% seen in ten samples. The nmos of the first tap inverter alone gives
1.56%, because the kit scales the spread of a 1 x 0.15 um nmos up by 2.4 and t3's slow edges turn each millivolt into
0.08% of duty. pll_obuf's own first stage, which was doubled against mismatch, adds only 0.41%.

## Fix

Not made here, since the tap buffers belong to pll_vco and its layout. Two changes would be needed together. The
tap chain must bring ring_out back near 50% at ss_hot, for example with a first tap inverter strong enough to swing
t3 to the rails at 1 GHz and a pmos/nmos ratio set for the ring's low high level. And XMt3an and XMt3ap need about
four times their gate area, which halves their spread, so that the sum comes near 1% and 45% lies several sigma
below a centred duty. pll_obuf stays as it is. Its ratio of 2.5 was set for a 50% input, and a duty moved there would
move again once the tap is mended.

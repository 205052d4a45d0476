# Output duty below 45% at ss_hot

Each ring node drives a tap buffer of two inverters. The first (XMt*a) sees the ring node, the second (XMt*b) drives
ring_out on p3 and a dummy load on p1 and p2, so the three nodes are loaded alike. ring_out feeds the divider's clock
buffer and pll_obuf, which drives clk_out into the 200 fF clock tree.

## What failed

Bench duty sets the drawn ring to 1000 MHz in band 31 at ss_hot and reads the duty of clk_out into 200 fF. The nominal
run gave 45.03% at 1000.2 MHz, only 0.03% above the specification's lower limit, and the ten mismatch samples gave
41.34 to 46.89% (sigma 1.89%). These and every later figure come from Magic's extraction of pll_vco, merged with
`mult` beside `m` (see the note on mismatch in the merged VCO netlist), with pll_bias and pll_obuf as schematics.

## Cause

The ring nodes themselves are near 50% (p3 49.7%) but swing only from 0.02 to 1.62 V, because the starving pmos holds
them under vdd. The first tap inverter (1 and 2 um at 0.15 um) drove the second (2 and 4 um) and 38 fF of wiring on
t3, so at 1 GHz t3 swung only from 0.19 to 1.50 V with 53.2% high, and ring_out left at 45.9%. pll_obuf took another
0.9% off at ss_hot.

Most of t3's wiring was the metal2 stubs. The tap nets got their metal3 tracks about 47 um up the channel, behind the
decode nets, the supplies and the ring's starved nodes, and every device terminal climbs to its track, so t3 carried
four stubs of that length across nearly thirty tracks. The tap's own four devices were also spread over 28 um of the
row, since all the tap pmos were placed before all the tap nmos.

The slow edges on t3 also set the spread. We put a 10 mV offset in series with the gate of each device in turn and
weighted the duty's change by the device's threshold sigma from the kit's mismatch model. The nmos of the first
inverter alone gave 1.66% of duty sigma, because a 1 x 0.15 um nmos has a threshold sigma of 20.4 mV and t3's slow
edges turned each mV into 0.08% of duty.

## Fix

We made t3's edges fast rather than the first inverter bigger, since every fF on p1 to p3 slows the ring and band 31
at ss_hot had only 4% over 1000 MHz.

- Each tap's four devices now sit side by side in the row, and the tracks of t1 to t3 follow directly after the
  three ring tracks. The wiring on t3 fell from 38.0 to 19.3 fF and on ring_out from 23.7 to 17.7 fF.
- The second inverter is 1.2 and 2.4 um in place of 2 and 4 um, which takes about 3 fF of gate off t3.
- The first inverter keeps its gate area (3 um of width at 0.15 um) with 1.15 and 1.85 um in place of 1 and 2 um.
  With sharp edges on t3 the duty of ring_out moves about 2.7% for each 0.1 um taken from the pmos and given to the
  nmos, and this split puts ring_out near 50% at ss_hot.
- pll_obuf's first stage is 1.2 and 3 um in place of 0.84 and 2.1 um. Its mismatch counted more once the tap's
  had fallen. Behind the new tap the larger stage also takes 0.6% off the duty at ss_hot where the old one took 1.3%
  (private runs). With the divider's buffer it now presents about the load of the dummy inverters on u1 and u2.

t3 now swings from 0.00 to 1.69 V at ss_hot, and the three taps are still drawn and sized alike.

## Runs

Bench duty, ss_hot with seeds 1 to 10 (`signoff sim signoff/pll.toml duty --corner ss_hot -j 1`), and nominal runs
(`--samples 0`). At tt and ff_cold band 31 is far above 1000 MHz, so those nominal runs set `--at band=27` and `--at
band=19`. band_high is from bench tuning. The output buffer's supply current comes from a private copy of the duty
deck that gives pll_obuf its own supply, at tt and 1000 MHz into 200 fF.

| Figure | Before | After |
|---|---|---|
| duty, ten samples at ss_hot | 41.34 to 46.89% (sigma 1.89%) | 47.85 to 51.74% (sigma 1.11%) |
| duty, nominal at ss_hot | 45.03% | 49.76% |
| duty, nominal at tt (band 27) | 50.31% | 50.74% |
| duty, nominal at ff_cold (band 19) | 52.31% | 51.69% |
| band_high at ss_hot | 1041.3 MHz | 1032.0 MHz |
| band_high at ss, -40 C, 1.71 V | 1034 MHz | 1027.2 MHz |
| band_high at tt | 1365.3 MHz | 1353.1 MHz |
| code for 1000 MHz at ss_hot, band 31 | 205 | 216.6 |
| pll_obuf supply current at tt | 0.594 mA | 0.596 mA |

The band_high figures before the change are from CI on commit 712f0b2.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Duty after (%) | 51.23 | 49.43 | 47.85 | 51.74 | 49.30 | 50.29 | 50.41 | 49.34 | 49.79 | 50.68 |

The same offset runs on the new netlist, nominal at ss_hot:

| Device | Size (um) | Threshold sigma | Duty per mV | Duty sigma |
|---|---|---|---|---|
| XMt3an (t3, nmos) | 1.15 / 0.15 | 17.9 mV | 0.037% | 0.67% |
| XMt3ap (t3, pmos) | 1.85 / 0.15 | 11.1 mV | 0.033% | 0.37% |
| XMt3bn (ring_out, nmos) | 1.2 / 0.15 | 17.2 mV | 0.026% | 0.46% |
| XMt3bp (ring_out, pmos) | 2.4 / 0.15 | 9.8 mV | 0.025% | 0.25% |
| pll_obuf X1n | 1.2 / 0.15 | 17.2 mV | 0.017% | 0.29% |
| pll_obuf X1p | 3 / 0.15 | 8.7 mV | 0.014% | 0.13% |
| pll_obuf stage 2 | | | | 0.05 to 0.08% each |

Together they give 0.98%, against 1.11% in the ten samples.

## What it cost

Band 31 lost 0.9% at ss_hot, although the first inverter's gate area is the same. The margin of vco_band_cover went
from 9.7 to 8.9% at ss_hot and from 22.3 to 21.4% at tt (`signoff sim signoff/vco.toml vco`, before from CI on commit
712f0b2). The grouped taps lengthen the ring tracks by 10 um, and the three tap tracks lift every later track 2.7 um
up the channel. We did not find out which of the nets that moved costs the most. Private runs at a fixed tuning
voltage put about a fifth of the loss on the grouping, three fifths on the tap tracks' move and the rest on the new
sizes. A first inverter of 1.5 and 2.35 um gave sigma 0.91% in the ten samples but cost another 0.35% of band 31, so
we kept the old area.

The duty's spread between corners also fell, from 45.0 to 52.3% over ss_hot, tt and ff_cold to 49.8 to 51.7%, since
the tap's edges no longer hang on how fast each corner's first inverter can slew its load.

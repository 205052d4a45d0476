# Tuning filter poles

pll_lpf is the DAC's load resistor R0 followed by two RC sections, R1 with C1 and R2 with C2. R0 sets vctrl = iout * R0 and stays at 3.3 kohm, so the DAC's range and the ring's tuning are as before. The poles come from the rest of the filter together with two loads it does not own: the DAC's output capacitance on iin and the V-to-I's gate on vctrl. The first cut counted 0.1 pF for the gate and nothing for the DAC, and measured 5.4 and 12.4 MHz against the 8 and 16 MHz we want.

## The loads

We read both loads as admittances at the operating point of code 255, in a private AC deck run through signoff sim (iout driven with the filter removed, vctrl driven with the VCO alone, extracted pll_vco).

| Load | tt | ss_hot | ff_cold |
|---|---|---|---|
| DAC output on iin | 0.77 pF | 0.84 pF | 0.53 pF |
| V-to-I gate on vctrl | 0.39 pF | 0.39 pF | 0.40 pF |

R1 is only 200 ohm, so the DAC's capacitance acts as part of C1 below 25 MHz and sits in the first pole. The gate's 0.39 pF is most of the second section's capacitance.

## Sizing

A passive ladder only reaches poles 2:1 apart when R2 is several times R0 + R1. With the gate's capacitance fixed on vctrl, a hand calculation of the three-node ladder finds no pair of capacitors for 8 and 16 MHz below about 22 kohm. A larger R2 leaves less MIM on vctrl, so more of the pole rests on the gate, and adds thermal noise at vctrl. We took 26 kohm.

| Device | Before | Now |
|---|---|---|
| R2 | 32 kohm (1.41 x 137.5 um) | 26 kohm (1.41 x 111.5 um) |
| C1 | 3.70 pF (4 x 21.5 x 21.5 um) | 3.03 pF (4 x 19.45 x 19.45 um) |
| C2 | 0.36 pF (13.45 x 13.45 um) | 0.18 pF (9.55 x 9.55 um) |
| MIM area | 2030 um2 | 1604 um2 |

R0 and R1 are unchanged.

## Poles

Bench lpf prints the two poles of a fit to the response from the DAC's output current to vctrl up to 25 MHz, the same fit as bench model's. The DAC holds code 128, near the lock codes, with the DAC and filter as schematics and the extracted pll_vco on vctrl. These are design runs of `signoff sim` on this branch, before and after the resize, poles in MHz.

| Point | Before | Now | Now against tt |
|---|---|---|---|
| tt | 5.42, 12.81 | 7.94, 16.67 | |
| ss_hot | 4.34, 9.25 | 6.38, 12.14 | -20%, -27% |
| ff_cold | 6.84, 17.45 | 9.94, 22.50 | +25%, +35% |
| ss, -40 C, 1.71 V | 4.68, 10.61 | 6.90, 14.05 | -13%, -16% |
| ff, 125 C, 1.71 V | 6.18, 15.46 | 8.96, 19.72 | +13%, +18% |

The fit misses the response by at most 1.1% of the DC gain (ss_hot). The second pole falls 27% at ss_hot, a little more than the expected 25%, because res_high_po is also 5% higher at 125 C on top of its high corner. We kept the second pole at tt slightly above 16 MHz so that ss_hot stays at about 6 and 12 MHz.

The register's latches need care in an operating point. With only a node set for code 128 the deck held code 255 at tt (vctrl 1.037 V instead of 0.893 V), where the second pole reads 3% lower. The bench now holds each slave node with a source.

## The loop at tt

Bench loop at tt on this branch (`signoff sim signoff/pll.toml loop --corner tt -j 1`, extracted pll_vco, other blocks schematic) read:

| Figure | Now | CI run on 17ef19a |
|---|---|---|
| lock_typical | 19.04 ps | 18.44 ps |
| reference_spur | -61.34 dBc | -59.85 dBc |
| model_agreement | 17.99% | 12.61% |
| analog_power | 16.78 mW | 16.77 mW |

The loop bench's own fit read the poles at 7.90 and 16.22 MHz. Cycle by cycle, the 100 ps step at cycle 0 takes the phase error to -43 ps, the error crosses zero at cycle 23, and the loop then holds a limit cycle of 10 to 19 ps with the code between 125 and 128. Count and sign errors were 0.

## Bench model's filter deck held the wrong code

The CI run on commit c5d3f6a printed lpf_code = 255 from bench model at tt and ff_cold (128.1 at ss_hot). Its filter deck nudged the register towards code 128 with a node set only, which is the latch trap above, so the model's poles at those corners were the ones at code 255: 7.63 and 17.16 MHz at tt against 7.94 and 16.67 MHz from bench lpf at code 128. The deck now holds the slave nodes with sources, as bench lpf does, and bench model stops if the operating point's code is more than half a code from 128. The block files in tests/cases were written again after the change.

With the register held, bench model reads 7.67 and 17.62 MHz at tt (lpf_code 128.04), and the block files were written again on 21 December at 23:30 to 23:33 UTC. The two benches now run the same circuit at the same code and still differ by 3 to 6%. Bench model fits three real poles to the response and misses it by 0.03% of the DC gain; bench lpf fits two poles to its inverse and misses by 0.57%. By the better fit the second pole sits 10.1% above 16 MHz, just outside the window of lpf_pole2, which judges bench lpf's figure. This stands in signoff/pending as lpf_fit_difference.

# DAC: unit mismatch at the major carries

## What failed

Row dac_match_carry asks for a DNL of at most 0.5 LSB at the carries 63/64, 127/128 and 191/192 in each of ten fixed-seed mismatch samples at tt. Bench dac_match (`signoff sim signoff/pll.toml dac_match --corner tt -j 1` on commit b3ac669, seeds 1 to 10, schematic DAC and bias) reads a worst of 1.155 LSB, and three samples miss:

| Sample | 63/64 | 127/128 | 191/192 | LSB (uA) |
|---|---|---|---|---|
| 1 | +0.267 | -0.224 | +0.254 | 0.3484 |
| 2 | -0.276 | -0.395 | -0.283 | 0.3497 |
| 3 | -0.090 | +0.109 | -0.098 | 0.3410 |
| 4 | +0.057 | +0.312 | +0.047 | 0.3436 |
| 5 | +0.213 | +0.023 | +0.206 | 0.3459 |
| 6 | -0.230 | +0.686 | -0.246 | 0.3561 |
| 7 | -0.449 | +1.155 | -0.460 | 0.3496 |
| 8 | +0.416 | -0.117 | +0.404 | 0.3475 |
| 9 | +0.340 | -0.384 | +0.321 | 0.3485 |
| 10 | -1.137 | +0.057 | -1.138 | 0.3420 |

The same deck without mismatch reads +0.005, +0.001 and -0.004 LSB. The 63/64 and 191/192 carries switch the same cells (bit 7 only stays on), so they agree in every sample.

## Cause

Each unit cell is a pfet_01v8_lvt of W/L = 1/4 um. The kit gives it a threshold spread of 10.89 mV um over the square root of the gate area, 5.4 mV for the unit, and at tt the unit runs at 0.353 uA with gm/Id = 7.4 /V, so a unit's current spreads by about 4.0%. A binary array turns 128 units on and 127 off at the 127/128 carry, so that step spreads by the square root of 255 times a unit's, 0.64 LSB predicted. The ten samples spread by 0.47 to 0.49 LSB (one sigma) at the three carries, within what ten samples can tell from 0.64.

## What the fix needs

For 0.5 LSB at three sigma a unit may spread by at most 1.0%, so its threshold by about 1.4 mV at the same gm/Id. That is about 15 times the unit's gate area in lvt devices, or about 4.3 times in regular-Vt pfet_01v8 (5.86 mV um), if gm/Id stays near 7.4 /V. Taking the top two bits as three equal cells of 64 units brings the worst carry to 127 units on and off, which relaxes the unit by a factor of 1.4, but leaves 63/64 and 191/192 as they are.

## Fix

Each LSB is now a square of the reference's own unit: k parallel stacks of k units in series, which has the unit's W/L and k squared times its gate area. Regular-Vt cells would need their own reference diode, and the bias bench, the duty bench and bench model copy the lvt reference as the bias output's load. A single long device was tried first and dropped: W/L = 4/16 falls in another model bin and carried 0.70 to 0.83 of a unit's current over the corners, where a 4 by 4 stack of units carried 0.898 to 0.908 (operating points, drain at 0.9 V). The stack carries a little less than a lone unit (body effect on the upper units), so the reference has fewer units and every mirror keeps its current. Those benches' copies of the reference follow it to 412 units, which sits 11.5 mV lower at tt (1.106 against 1.118 V with vdd at 1.8 V, an operating point of the diode alone at 160 uA). Bench bias still starts in 0.30 us at tt, 0.39 us at ss_hot and its slow crossing, and 0.32 us at most at ff_cold and its fast crossing.

| | Before | Attempt 1 (d46be30) | Attempt 2 (110fa8e, kept) |
|---|---|---|---|
| LSB | 1 unit | 4 stacks of 4 units | 3 stacks of 3, bottom drains shared in pairs |
| reference, pedestal (units) | 448, 636 | 405, 575 | 412, 585 |
| servo tail, standing, input shift (units) | 32, 32, 16 | 29, 29, 15 | 29, 29, 15 |
| dac_match_carry, worst of 10 (LSB) | 1.155 | 0.249 (sample 3) | 0.226 (sample 8) |
| the same deck without mismatch, 63/64, 127/128, 191/192 | +0.005, +0.001, -0.004 | +0.027, +0.051, +0.071 | +0.015, +0.024, +0.031 |
| model's table, step 127 to 128 and 128 to 129 (tt) | 0.970, 1.019 | 0.951, 1.034 | 0.968, 1.021 |
| lock code at N = 16 in the model (tt) | 128.54 | 128.42 | 128.81 |

Attempt 2's ten samples read 0.190, 0.084, 0.107, 0.128, 0.041, 0.125, 0.152, 0.226, 0.189 and 0.113 LSB at their worst carry.

Attempt 1 met the row but not the loop's rows in bench model at tt: bandwidth_ref1ps fell from 1.66 to 1.565 MHz and freeze_return rose from 7.99 to 21.85%, with g over G from 1.029 to 1.091 before the supply drop. The model reads the DAC as the table above, and the lock sits just above the 127/128 carry, so the steps there set the estimator's bias. A run of the model alone on the block file of 041fb9c with only the DAC's tables of attempt 1 put in gave 1.536 MHz and 22.2%, so the tables alone cause it. The stacks' bottom drains had four times a unit's drain area on each switched node, and a larger switched node settles more slowly after a carry. Sharing drains in pairs and three stacks of three bring that node to 1.5 times a unit's drain area, and the table's steps back to within 0.003 LSB of the old ones. Note that the table deck (0.5 ns steps, trtol = 40) reads these carry steps about 0.015 LSB further from 1 than the same deck with 0.1 ns steps and the default tolerance (0.978 and 1.006 before, 0.981 and 1.016 for attempt 1).

## Results of attempt 2

Design runs of `signoff sim` on 110fa8e's DAC (schematic DAC and bias, extracted pll_vco where the bench has it). Bench dac, before against after:

| Point | DNL | carry error | LSB (uA) | pedestal (uA) | DAC power (mW) |
|---|---|---|---|---|---|
| tt | 0.012, 0.009 | 0.104, 0.097 | 0.3452, 0.3461 | 226.74, 226.60 | 0.940, 0.940 |
| tt, -40 C, 1.71 V | 0.022, 0.015 | 0.030, 0.026 | 0.3897, 0.3914 | 259.09, 259.00 | 1.016, 1.016 |
| tt, 125 C, 1.71 V | 0.014, 0.015 | 0.106, 0.100 | 0.2831, 0.2804 | 184.69, 184.54 | 0.730, 0.728 |
| ss_hot | 0.017, 0.017 | 0.047, 0.069 | 0.2637, 0.2616 | 172.64, 172.52 | 0.683, 0.681 |
| ss, -40 C, 1.71 V (slow crossing) | 0.033, 0.025 | 0.205, 0.198 | 0.3655, 0.3681 | 245.36, 245.31 | 0.962, 0.962 |
| ff_cold | 0.011, 0.006 | 0.041, 0.033 | 0.4291, 0.4294 | 282.11, 281.94 | 1.224, 1.223 |
| ff, 125 C, 1.71 V (fast crossing) | 0.008, 0.007 | 0.098, 0.103 | 0.3119, 0.3086 | 202.83, 202.61 | 0.805, 0.803 |

INL falls (0.61 to 0.34 LSB at tt), since the stacks' output resistance is higher. The DAC draws 0.94 mW at tt, as before, which is over the 0.5 mW that Architecture of the 600 to 1000 MHz bang-bang digital PLL (Analog blocks) gives the DAC; most of it is the 160 uA reference.

Filter and share (bench lpf at tt, bench share at each corner), before against after:

| Point | lpf poles (MHz) | share poles 1, 2, 3 (MHz) | response_share |
|---|---|---|---|
| tt | 7.937, 16.671 against 7.923, 16.615 | 7.670, 17.616, 1284 against 7.557, 18.046, 864 | 0.9978, 0.9977 |
| ss_hot | | 5.978, 13.272, 889 against 5.894, 13.532, 672 | 0.9903, 0.9898 |
| ff_cold | | 9.743, 23.423, 1714 against 9.588, 24.148, 997 | 0.9997, 0.9996 |

The third pole falls because the stacks' drains load the switched nodes, which sit on iout through the switches that are on; the fit's misfit rises from 0.03% to 0.16%.

Bench model at tt (13 minutes), 041fb9c against 110fa8e: model_dac_step 0.030 against 0.032 LSB, bandwidth_ref1ps 1.660 against 1.763 MHz, bandwidth_ref2ps 1.741 against 1.760 MHz, gain_estimate 4.55 against 3.50%, jitter 16.81 against 15.76 ps (an estimate from .noise and the ring's ISF), gain_settling 1191 against 1081 us, and freeze_return 7.99 against 12.07%, over its 10%. The same bench on 6f3dc71, with the model's copy of the reference at 412 units, gave the same figures.

## freeze_return at tt

freeze_return compares the bandwidth after the 5% supply drop with the bandwidth before it, and the one before carries the estimator's bias at the lock just above the 127/128 carry (g over G 1.029 on 041fb9c, 1.047 on 110fa8e). The pedestal came out 0.14 uA lower (585 units), so the lock code at N = 16 moved from 128.54 to 128.81. The row moves far more with small changes of the DAC's tables than its printed error (freeze_return_error_pct, 1.8%) says:

| DAC tables in the model (tt) | lock code, N = 16 | freeze_return |
|---|---|---|
| 041fb9c | 128.54 | 7.99% |
| 041fb9c, every level lowered by 0.34 mV (0.3 LSB), model alone on its block file | 128.83 | 10.08% |
| 110fa8e's tables on 041fb9c's block file, model alone | 128.83 | 12.22% |
| 110fa8e (attempt 2) | 128.81 | 12.07% |
| attempt 3: 110fa8e with a stack of four units added to the pedestal (+0.09 uA), not kept | 128.56 | 15.33% |

Attempt 3 put the pedestal back on 226.69 uA and the lock back at 128.56, and read 1.722 and 1.764 MHz, gain_estimate 3.97%, jitter 16.20 ps and a worst carry of 0.276 LSB over the ten samples (the added devices shift every later device's mismatch draw), so it was dropped for attempt 2. freeze_return stays open at tt; the other corners were not run.

## Bench

The first version of the deck held each code for three reference cycles. After the jump of 63 codes into the lower code of each carry, the bias line had not settled, and the carries read +0.031 to +0.036 LSB without mismatch instead of +0.005 to -0.004. Eight cycles bring each level within 0.001 LSB of a 300 ns hold. Ten samples cost about 1.8 CPU minutes.

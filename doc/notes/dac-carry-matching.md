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

For 0.5 LSB at three sigma a unit may spread by at most 1.0%, so its threshold by about 1.4 mV at the same gm/Id. That is about 15 times the unit's gate area in lvt devices, or about 4.3 times in regular-Vt pfet_01v8 (5.86 mV um), if gm/Id stays near 7.4 /V. Taking the top two bits as three equal cells of 64 units brings the worst carry to 127 units on and off, which relaxes the unit by a factor of 1.4. A larger array also loads the DAC's bias line, which already takes about eight reference cycles to settle after a jump of 63 codes (below). The DAC's own change is not made here.

## Bench

The first version of the deck held each code for three reference cycles. After the jump of 63 codes into the lower code of each carry, the bias line had not settled, and the carries read +0.031 to +0.036 LSB without mismatch instead of +0.005 to -0.004. Eight cycles bring each level within 0.001 LSB of a 300 ns hold. Ten samples cost about 1.8 CPU minutes.

# Detector: offset spread from its smallest nmos

## What failed

Row bpd_match_offset asks for a flip point within 5 ps of zero, read at the detector's pins, in each of ten fixed-seed mismatch samples at tt. Bench bpd_match (`signoff sim signoff/pll.toml bpd_match --corner tt -j 1` on commit b3ac669, seeds 1 to 10, schematic detector) reads a worst of 9.53 ps, and three samples miss:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Flip point (ps) | +0.50 | -0.79 | +2.90 | -4.30 | +4.54 | -9.53 | +0.15 | -3.51 | +5.83 | -5.64 |
| Bench drivers' skew (ps) | -2.46 | -1.31 | -2.83 | -0.34 | -2.31 | -4.36 | +0.49 | +2.29 | -2.72 | -0.12 |

A positive flip point means div_in must lead ref_clk by that much for an early decision. Without mismatch the same deck reads -0.11 ps. The bench's own kit inverters skew the two inputs by up to 4.4 ps, which is why the lead is read at the pins and not at the sources.

## Cause

The kit scales the nfet_01v8 threshold's mismatch term by its width and length factors, so a 0.42 x 0.15 um nmos spreads by 55 mV and a 0.5 x 0.15 um one by 44 mV, about four times what its area alone gives. Three such devices sit where the decision is timed: the sampler's stage-one pull-down Xs1nd (0.42 um, kept weak to balance the race of x against y, note "Detector decision point 15 ps off") and the input inverters' nmos Xr1n and Xd1n (0.5 um), each of which times one input's inner edge. A 40 mV shift on the gate of one device at a time, in the nominal deck, moves the flip point by:

| Device | Size (um) | Threshold spread (mV) | Flip point per 10 mV (ps) | Share (ps, one sigma) |
|---|---|---|---|---|
| Xs1nd | 0.42 / 0.15 | 55 | 0.37 | 2.1 |
| Xr1n | 0.5 / 0.15 | 44 | 0.45 | 2.0 |
| Xd1n | 0.5 / 0.15 | 44 | 0.42 | 1.8 |
| Xd2p | 1.7 / 0.15 | 11.6 | 0.56 | 0.65 |
| Xr2p | 2 / 0.15 | 10.7 | 0.52 | 0.55 |
| Xs2nc | 1.5 / 0.15 | 14.1 | 0.36 | 0.51 |

The third stage's nmos Xs3ny adds 0.3 ps, and every other device moved it by no more than the 0.1 ps resolution of a 10 mV run. Together they predict a spread of about 3.6 ps (one sigma), against 4.8 ps from the ten samples, which is within what ten samples can tell apart.

## What the fix needs

For 5 ps at three sigma the spread must come below about 1.7 ps, so the three small nmos must spread at least three times less. A longer device of the same strength does that: at 0.84 x 0.3 um the kit gives about 12 mV. The input inverters can grow in width and length in proportion, and the pull-down can stay weak by its length. The sizes then move the nominal flip point, which the data driver's 15% trim has to take up again at tt, ss_hot and ff_cold. The detector's own change is not made here.

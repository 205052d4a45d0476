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

For 5 ps at three sigma the spread must come below about 1.7 ps, so the three small nmos must spread at least three times less. A longer device of the same strength does that: at 0.84 x 0.3 um the kit gives about 12 mV. The sizes then move the nominal flip point, which the data driver's 15% trim has to take up again at tt, ss_hot and ff_cold.

The input inverters cannot simply grow, because their gates are the load that the divider and the reference see. Only the rising input edge is timed, and it is timed by the nmos (the pmos moved the flip point by 0.004 ps per mV), so the fix moves gate area from the pmos to the nmos and holds the pin load.

## Fix

| Device | Before (um) | After (um) | Threshold spread (mV) |
|---|---|---|---|
| Xr1n, Xd1n | 0.5 / 0.15 | 0.75 / 0.2 | 44 to 20 |
| Xr1p, Xd1p | 1 / 0.15 | 0.5 / 0.15 | 15 to 21 |
| Xs1nd | 0.42 / 0.15 | 1 / 0.21 | 55 to 15 |
| Xdmn | 1.54 / 0.15 | 1.3 / 0.15 | |

Each pin loads its driver with 1.94 fF against 1.92 fF before (charge over swing for a 100 ps ramp on the pin, rising and falling alike, tt, schematic, private deck). The timed path got faster (pin to ck 67 ps against 76 ps at tt), and ck falls in 56 ps against 45 ps, which only starts the precharge.

The kit draws each device's mismatch in netlist order, so a resized device keeps its normalised draw and a sample is the same die before and after. Sample 6, for example, has Xr1n 1.9 sigma high and Xs1nd 1.1 sigma low in every attempt below.

## Attempts

All figures are from the schematic detector, with `signoff sim signoff/pll.toml bpd_match --corner tt -j 1` for the ten samples and `signoff sim signoff/pll.toml bpd` at tt, ss_hot and ff_cold, which also runs both crossings. The slow crossing is ss at 1.71 V and -40 C, and the fast crossing is ff at 1.71 V and 125 C. Before is commit 041fb9c, attempt 1 ran from an uncommitted tree with the sizes in the table, and attempt 2 is commit f2b4c78.

| | Before | Attempt 1 | Attempt 2 (kept) |
|---|---|---|---|
| Xs1nd (um) | 0.42 / 0.15 | 0.84 / 0.3 | 1 / 0.21 |
| Dummies Xdmp, Xdmn (um) | 2.3, 1.54 | 2.2, 0.42 | 2.3, 1.3 |
| bpd_match worst (ps) | 9.53 | 2.55 | 3.04 |
| Spread of the ten (ps, one sigma) | 4.8 | 1.55 | 1.67 |
| bpd offset tt (ps) | -0.17 | +0.37 | -0.02 |
| ss_hot | +1.44 | -0.61 | -1.73 |
| ff_cold | -0.27 | +1.54 | +1.44 |
| slow crossing | -0.02 | -3.25 | -1.39 |
| fast crossing | -2.56 | +1.34 | -0.76 |

Both attempts use the new input inverters and keep the data driver at 15% below the clock driver. Aperture (0.049 ps, the search step), resolution and the 50 ps pin check are met in every run.

Attempt 1 is the longer pull-down of the same strength. It meets the row, but the flip point spreads 4.8 ps over corners and the slow crossing sits at -3.25 ps. Private runs of the bench's deck over the pull-down's size (0.84 to 1.2 um wide, 0.2 to 0.3 um long), the dummies and the data driver moved that spread between 2.6 and 5.7 ps. The smallest spreads (2.6 and 2.8 ps) were centred 1.6 to 2.1 ps from zero, so the data driver would have had to move again. A 1 x 0.21 um pull-down, whose gate takes the place of part of the nmos dummy, gave 3.2 ps centred on zero without touching the driver. That is attempt 2, and its worst over corners (1.73 ps at ss_hot) is below the 2.56 ps of the first detector.

Attempt 2's ten samples read:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Flip point (ps) | +1.67 | -0.31 | +1.64 | -1.44 | +0.99 | -3.04 | +1.49 | -1.15 | +1.48 | -1.22 |

The input nmos still give the largest share, since their spread fell only 2.2 times at the same pin load. An lvt nmos at the same size (5.5 mV um in the kit against 3.4 mV um with a geometry penalty) was tried in a private run of the bench's deck and gave no smaller spread over the ten samples (1.81 ps against 1.67 ps), so it was not kept.

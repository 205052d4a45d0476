# Detector decision point 15 ps off

## What failed

The first pll_bpd used equal drivers for ref_clk and div_in and a TSPC sampler with a 1 um stage-one pull-down and 1 um second-stage nmos. Its decision flipped when div_in rose 15.1 ps after ref_clk at tt, 20.5 ps after at ss_hot and 16.3 ps after at ff_cold, against the specification's limit of 5 ps. This came from a private ngspice run of the detector bench's bisection at each corner.

## Cause

The sampler has a negative setup time. A rising data edge discharges node x through one nmos, while the clock edge has to discharge y through two nmos in series, so x wins a race that starts even and data can arrive late and still count as early.

## Fix

The stage-one pull-down is now 0.42 um, the second-stage nmos are 1.5 um and the third stage is smaller, which brings the decision point to within a few picoseconds of zero. The data driver is then sized 15% below the clock driver to remove the rest, and dummy gates on the data net keep its load equal to the clock net. The first bisections had a step-size error near 1 ps, so the detector bench runs with reltol=1e-4 and trtol=1, which agrees with a run at a fixed 1 ps step. `signoff sim signoff/pll.toml bpd` now gives offsets of -0.17 ps at tt, +1.44 ps at ss_hot and -0.27 ps at ff_cold, and -0.02 ps (ss, 1.71 V, -40 C) and -2.56 ps (ff, 1.71 V, 125 C) at the crossings.

The input inverters, the stage-one pull-down and the nmos dummy have since been resized for matching, with new offsets at every corner (note "Detector: offset spread from its smallest nmos", section Attempts).

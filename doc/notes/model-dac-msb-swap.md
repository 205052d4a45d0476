# Loop model: the DAC weight-swap fault

The planted circuit fault in tests/faults/dac_msb_swap.patch gives bit 7 of the DAC 64 units and bit 6 128 units. The model bench measures each bit's step, so under the patch the blocks file's dac_bit_v (and dac_bit_v_s2) carries entries 6 and 7 swapped while dac_full_v stays the same. Code 127 then gives 191 units and code 128 gives 64, a drop of 127 units at the major carry, and the transfer is monotonic only within 0 to 63, 64 to 127 and 128 to 191 on their own.

## How it moves the loop

Band search holds the code at 128, which now gives 64 units instead of 128, so it picks a faster band (at N = 16: band 24 instead of 22 at tt, 25 instead of 24 at ss_hot, 18 instead of 16 at ff_cold). The lock point in that band lies a little under 64 units, which only codes under 64 reach. When the gears lower the code through the carry, the frequency jumps up by 127 units instead of down by one, and the loop ends in a beat of several hundred ps a cycle with the integral parked near the carry (128.4 at tt, 122.0 at ss_hot, 121.1 at ff_cold). In a beat the signs average to zero, so the integral never walks down to the lock point and the lock flag never rises. Whether a given N lands on the wrong side depends on the band search's residual, so N = 20 at ss_hot still locks (14.45 us). Every row run at N = 16 measures a loop that never locked.

## Rows moved

Model rows from the bench model's blocks files (schematic, tt 15:51, ss_hot 15:59, ff_cold 16:23), clean and with entries 6 and 7 of dac_bit_v and dac_bit_v_s2 swapped, pll_model rows with eight seeds:

| Row (limit) | tt clean | tt fault | ss_hot clean | ss_hot fault | ff_cold clean | ff_cold fault |
|---|---|---|---|---|---|---|
| single_tap_bias, onetap_ratio (at most 0.8) | 20.95 | 357.2 | 0.465 | 370.4 | 0.332 | 232.9 |
| cold_start, lock_us (at most 20 us) | 1689.97 | 2000 (limit) | 25.89 | 2000 (limit) | 15.73 | 2000 (limit) |
| bandwidth_ref2ps, bw_2ps_mhz (1.6 to 2.4) | 0 | 0 | 2.018 | 0 | 1.499 | 0 |
| freeze_return_pct (at most 10) | 100 | 100 | 100 | 5.31 | 9.07 | 100 |

At tt every row already fails without the fault, because the tuning path's noise keeps the loop from staying locked (the note on cold start). With the tt file less its noise keys, onetap_ratio moves from 0.381 to 363.8 and bw_2ps_mhz from 1.814 to 0.

single_tap_bias is met at every corner where the loop stays locked and fails under the fault at all three, so it is the row for the fault entry. Its one-tap and eight-tap runs are at N = 16, the estimator never starts in a loop that never locks, and the taps that follow g preset are divided by a G of 0.003 to 0.005 from a beating loop. cold_start moves to its limit at every corner and is the more direct target once it is met without the fault. The freeze test at ss_hot passes under the fault because its run, which starts at 1.80 V, locked and kept lock through the ramp, where the clean run lost lock (the note on the freeze test); that row cannot serve the fault.

## Aimed at dac_dnl since the VCO is drawn

With pll_vco extracted, bench model takes about 40 minutes a corner, and signoff plants faults after every other check, so this fault's three reruns of bench model would have doubled CI's longest path. The entry in signoff/pll.toml now names row dac_dnl, which the same swap fails at once (the DNL at code 64 is about 63 LSB), and a fault that moves a model row is on the open list until bench model is fast enough.

## Retired

With bench model at 13 to 18 CPU minutes a corner the swap was aimed at a model row again, and the bench then
stopped at its own check that vctrl rises with the code, so no model row was printed. The circuit fault that
moves a model row is now the filter capacitor slip (the note "The circuit fault that moves a model row"), and
this patch is no longer in the project.

# Bias start: band search on a ring that still settles

## What failed

The sequencer left bias start after a fixed 64 cycles (1.28 us). At tt the VCO's starving lines (vbp, vbn) settle about 3.8 us after power-up and its vref about 4.7 us, so band search counted a ring that still ran 10 to 21% fast, and an emulation of band_search.sv on that ring ended N = 15 in band 18 instead of 20 (the design review's finding V3). The model started its ring settled bias_startup_us after bias_en, so no model row could see it.

## Cause

The bias core itself starts in about 0.3 us, but the VCO's lines follow slower nodes behind it: the DAC's reference, vctrl through the filter, and vref behind its own filter. The ring's frequency is not monotonic on the way. A private run of the extracted pll_vco at tt, from en with the supply up, band 16 and code 128 (the bench model measurement below, run alone with signoff's tt header), gave the ring against its settled 651.9 MHz:

| Time after en (us) | 0.4 | 0.6 | 1.0 | 1.6 | 2.0 | 2.5 | 3.0 | 3.5 | 4.0 | 5.0 |
|---|---|---|---|---|---|---|---|---|---|---|
| Ring / settled | 0 (not running) | 0.505 | 0.854 | 1.216 | 1.221 | 1.122 | 1.054 | 1.022 | 1.008 | 1.001 |

At ss_hot the peak is 1.175 at 2.0 us and the ring is within 1% only after 5 us; at ff_cold the peak is 1.285 at 1.3 us and within 1% after 3.5 us.

## Fix

The sequencer now leaves bias start on a measured condition. It counts the ring (freq_count) over 64-cycle windows at the band in use and code 128, and moves to band search when two successive counts are within one edge of each other and both hold at least 16 edges. Equal counts are not asked for, because a settled ring whose edges per window fall between two integers alternates between them (52.5 gives 52 and 53) and would never pass. Within one edge passes a ring that moves by less than two edges a window, 3.8% at N = 16 and band 16. After eight windows (10.24 us) band search starts anyway and status bit 11 is set until the next bias start. The integral is now loaded with 128.0 through bias start even when the last search ended on an end band, so the count is always taken at code 128. The first window loses the bias core's own start-up (0.24 to 0.48 us by corner) and the count's delay, so in practice bias start takes at least three windows (3.84 us).

Bench model measures the start-up at each corner (benches/model/startup.py). A transient of bias, DAC, filter and VCO from en holds the ring by a source on p1 and the DAC's register by sources on its latches, which takes about 5 s. The held ring hardly moves its starving lines: on the settled lines the ring runs 0.42% under the table's at tt, 0.31% at ss_hot and 0.19% at ff_cold, and bench model stops when that difference passes 1%. The ring is then run for about 13 periods on the lines' levels at 13 times after en and at the run's end (10 us), in one ngspice session of about 30 s. The block file carries the times (ring_start_us) and each frequency over the settled one (ring_start_ratio), and the model scales its ring by that table from bias_en, after bias_startup_us as before.

Two windows can also agree across the ring's peak. At ss_hot the windows either side of 2.56 us average within one edge, and bias start ends at 3.84 us with the ring 3.8% fast. Band search still ends on the settled ring's bands (22, 27 and 31 for N = 12, 16 and 20), since its final walk counts 64 cycles a few microseconds later.

## Figures

Model runs (`pll_model rows --seeds 8`) on the block files in tests/cases with the start-up tables: tt from bench model at tt on 22 December, 01:22 UTC, ss_hot and ff_cold with the table of the measurement run alone at 01:14 and 01:15 UTC.

| Corner | lock_us_n12 | lock_us_n16 | lock_us_n20 | Bias start (us) |
|---|---|---|---|---|
| tt | 18.93 | 17.57 | 18.93 | 6.40 |
| ss_hot | 16.37 | 16.37 | 15.01 | 3.84 |
| ff_cold | 19.01 | 17.65 | 17.65 | 5.12 |

Bias start ends at the same window for every seed, since the noise does not move a count by a whole edge. Before the change the same files without the tables gave 13.81 us at worst, and cold start now keeps about 1 us against 20 us at tt and ff_cold. The redrawn VCO bypasses vref's filter during start, which should move the agreement one or two windows earlier.

The old sequencer, Verilated from a copy with the model and logic bench unchanged, locks the tt file with its start-up table in bands 14, 18 and 26 (codes 154, 104 and 167) for N = 12, 16 and 20, against 15, 22 and 27 (codes 138, 128 and 127) now. Logic-bench case `slow_bias` fails on it with the ring 13.2% fast when band search starts, and `bias_never_settles` fails with bias start over after 64 cycles and no flag. The `cold_start_n*` cases pass on it, since they do not compare the band.

## Other rows

A later lock shifts every noise sequence of the rows that start cold. freeze_return at tt read 7.99% in CI on commit c63fb21, 10.66% with the new sequencer on a settled ring (bias start 3.84 us) and 14.01% with the tt start-up table (bench model at tt, 01:22 UTC), against its 10% limit. ss_hot and ff_cold read 0.95 and 3.47%. The row compares two bandwidths that each follow g's wander at their own time (g/G 1.040 before and 0.987 after at tt), so it is as unsettled as gain_settling. The logic bench's freeze_step_10pct_ff_cold moved to exactly 0.50 of G's move against more than half, and drift_16_codes_ss_hot now passes.

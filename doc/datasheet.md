# paced-core datasheet

paced-core generates the core clock of a many-core accelerator on SKY130. An integer-N bang-bang digital PLL multiplies a 50 MHz reference by N = 12 to 20, giving 600 to 1000 MHz from a 1.8 V supply (plus or minus 5%) between -40 and 125 °C. The logic runs on the reference clock. It turns the detector's early/late decisions into an 8-bit DAC code through a PI filter and a second-order delta-sigma modulator, and normalises the loop gain by g, the sum of an eight-tap LMS estimate of the loop gain G. The analog path is a current-steering DAC, a second-order RC filter, a V-to-I and a three-stage current-starved ring with a 5-bit capacitor band bank, a TSPC divider and a TSPC bang-bang detector.

pll_vco (the ring with its band bank and V-to-I) is drawn in Magic (`layout/pll_vco.tcl`, 2730 x 121 um), and every bench simulates its capacitance-only extraction. The other blocks are schematic. Every figure below names the run that made it and whether it comes from the schematic, the extracted layout or the loop model. Rows of the specification that miss or have no figure yet are in `signoff/pending` with the reason.

## Pins of the analog macro (pll_analog)

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V analog supply and ground |
| en | in | bias enable, high to run |
| ref_clk | in | 50 MHz reference, full swing |
| code7 .. code0 | in | DAC code from the logic, taken on the falling edge of ref_clk |
| band4 .. band0 | in | capacitor band, static; band 31 is the fastest |
| n4 .. n0 | in | division ratio N = 12 to 20, static |
| early | out | detector decision, 1 when the divider edge came before the reference edge, stable from the falling edge of ref_clk |
| clk_out | out | buffered clock into the 200 fF clock tree |

## Pins of the loop logic (pll_ctrl)

| Pin | Direction | Function |
|---|---|---|
| clk, rst_n | in | reference clock; asynchronous active-low reset, released on a falling reference edge |
| early | in | from pll_analog |
| div_clk | in | divider output, for the frequency count only (at most 125 MHz during band search) |
| bus_en, bus_we, bus_addr[3:0], bus_wdata[15:0] | in | register bus, synchronous to clk |
| bus_rdata[15:0] | out | read data, registered on the edge that samples a read |
| code[7:0] | out | DAC code, taken by the DAC on the falling edge |
| band[4:0] | out | capacitor band |
| n_div[4:0] | out | division ratio in use, always 12 to 20 |
| bias_en | out | bias enable |
| lock, loss_of_lock | out | lock flag, and the sticky loss-of-lock bit |

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | control | [0] enable, [1] estimator enable, [2] freeze, [3] manual band, [4] relock (write 1), [6:5] quantizer step (0: 1 code, 1: 2 codes, 2: 4 codes), [7] reload the taps from g preset (write 1) | 0x0003 |
| 1 | N | [4:0], 12 to 20; any other value sets the N error bit and the old N stays in use | 16 |
| 2 | beta | 0.16 | 7864 (0.12) |
| 3 | alpha | 0.16 | 246 (beta/32) |
| 4 | status | [0] lock, [1] loss of lock (sticky, write 1 to clear), [2] estimator converged, shown only while the estimator runs and has not failed, [3] estimator failed, [7:4] sequencer state, [8] N error (sticky, write 1 to clear), [9] the last band search ended on band 31 still counting slow, [10] it ended on band 0 still counting fast (both read 0 under manual band), [11] the last bias start ended on its time-out | 0 |
| 5 | band | [4:0]; the written value is used when manual band is set; reads the band in use | 16 |
| 6 | DAC code | [7:0], read only | |
| 7 | g | 4.12, read only | |
| 8 | g preset | 4.12, used before the estimator runs, while it is off and after a failure | 4096 (1.0) |

The sequencer states are 0 off, 1 bias start, 2 band search, 3 acquire and 4 track. Bias start counts the ring in the band in use (16 after reset) with the code at 128 over 64-cycle windows and ends when two successive counts of at least 16 edges differ by at most one, since a settled ring whose edges a window fall between two whole numbers alternates between them. After eight windows (10.24 us) band search starts anyway and status bit 11 is set. After reset the loop starts by itself at N = 16. A write of a legal, different N or of the relock bit starts a relock, which always runs band search, even with freeze set, and loads the integral through its own port, so the taps, g and 1/g survive. Band search holds the code at 128 and walks the band by successive approximation on divider counts over windows of 16 to 64 cycles, then keeps the nearest band. Acquisition starts the integral at 128.0, or at 192.0 when band search ended on band 31 still counting slow (64.0 on band 0 still counting fast), with both loop steps shifted up by nine gears (the steps of g = 1.0), halving every 32 cycles. During acquisition the divider's count extends the detector's range by whole cycles: while the count runs ahead of one edge a reference cycle, the loop filter sees early, and while it runs behind, late, until the slipped cycles are made up. Without this the decisions wrap with the phase whenever the ring is off frequency, and the integral could leave the ladder on the wrong side of a lock code far from 128. Lock detection runs from gear 6, so its two windows can end as tracking begins. Tracking starts at gear 2 and drops to gear 0 when lock asserts. Lock asserts after two 64-cycle windows in a row in which the sign sum stays within 16 and the divider's Gray count, sampled on the falling reference edge, moved by exactly 64. Once locked, a count other than 64 or a code at a rail for a whole window drops lock and starts a relock. Before lock, four windows in a row with a count other than 64 raise loss of lock as well, so a loop whose lock never comes does not track forever. The estimator starts 2048 cycles after lock when it is enabled, and after every relock without freeze it restarts its step-size ladder from the kept taps. Its converged flag is judged after its last step-size gear, and a failure reloads the taps from g preset and holds 1/g at its reciprocal.

A die that warms or cools after lock moves the ring, and the code follows it. In the model on the block files of tests/cases (`pll_model rows`, group relock, commit aa40549, with the 40 K tables' drift carried on linearly past 40 K), the lock held a drift at 4 K/ms from each corner's temperature to the far end of -40 to 125 °C, 98 K up and 67 K down at tt and 165 K at ss_hot and ff_cold. A larger drift than the lock holds rails the code and ends in a loss of lock. The loss bit is set and the sequencer relocks by itself in the band nearest code 128, 11.2 to 12.5 us after the loss in the same runs with the drift steepened, and the estimator restarts (converged again 1.68 ms later). pll_recover treats it as any other loss (the note "Loop model: drift past what the lock holds, and the relock").

## Bring-up code

`firmware/pll_bringup.c` brings the loop up through the register bus alone. The platform supplies a 16-bit bus write and read by address and a wait of a number of reference cycles, and every time-out is a count of those cycles. Each call returns one status. A call that fails puts control and N back as it found them and reads the five writable registers again, so the caller never loses its settings.

| Call | What it does |
|---|---|
| pll_power_up(n) | writes N, turns the loop off and on, waits for lock (bias start, band search, acquisition), estimator off |
| pll_search_band(&band) | clears manual band and relocks, returns the band found |
| pll_enable_estimator, pll_wait_converged | restarts the estimator from g preset and waits for its converged flag |
| pll_freeze(frozen) | holds or releases taps, g and 1/g; release restarts the step-size ladder |
| pll_change_n(n) | writes a new N, which starts a relock, and waits for lock; an illegal N leaves the old one in use |
| pll_recover | waits for the sequencer's own relock after a loss of lock, requests one more if it does not come, then clears the loss bit |

| Status | Meaning |
|---|---|
| PLL_OK | done |
| PLL_ERROR_N | N outside 12 to 20, refused by the logic |
| PLL_ERROR_DISABLED | the loop, or the estimator for its waits, is off |
| PLL_ERROR_NOT_LOCKED | the call needs a locked loop |
| PLL_ERROR_SEQUENCER | the sequencer did not answer a request |
| PLL_ERROR_LOCK_TIMEOUT | no lock within the lock limit |
| PLL_ERROR_ABOVE_RANGE | no lock, and band search ended on band 31 still counting slow |
| PLL_ERROR_BELOW_RANGE | no lock, and band search ended on band 0 still counting fast |
| PLL_ERROR_CALIBRATION_FAILED | the estimator's failed flag |
| PLL_ERROR_CONVERGE_TIMEOUT | no converged flag within the convergence limit |
| PLL_ERROR_REGISTER | a register read back other than written or than found |

The default limits are 5000 cycles for lock (five times the specification's cold start), 200000 for convergence and 8 for the sequencer to answer a request. `make bringup-test` runs 23 cases against the model at tt, among them an illegal N (11, 21 and 31), a calibration that fails (400 ps of reference jitter puts G under g's rail), a lock that never comes with the ring too slow or too fast (block files whose ring cannot reach the target) and bus writes that are lost. The calibration case is a listed miss on the current tt block file, because g does not reach its rail within the case's 4000 us.

## Results

Every row of the specification, with its limit, figures by corner, source (model, schematic or extracted layout) and the run that made it, from the whole CI run on commit 9da437e (clean clone, `.ci/run`), written by `tools/results_table.py`; the README's table is the same. Rows with no figure are not measured, and `signoff/pending` says why. Random jitter is an estimate from .noise of the tuning path and the ring's impulse sensitivity function, not a measured figure.

| Row | Limit | tt | ss_hot | ff_cold | Other points | Source | Run |
|---|---|---|---|---|---|---|---|
| band_low | at most 600 MHz | 323.6 | 224.3 | 465.4 |  | extracted pll_vco, other blocks schematic | bench tuning, CI, commit 9da437e |
| band_high | at least 1000 MHz | 1354 | 1030 | 1843 |  | extracted pll_vco, other blocks schematic | bench tuning, CI, commit 9da437e |
| band_overlap | at least 10 % | 73.59 | 69.02 | 77.08 |  | extracted pll_vco, other blocks schematic | bench tuning, CI, commit 9da437e |
| bandwidth_ref1ps | at least 1.6 MHz, at most 2.4 MHz | 1.764 | 2.14 | 1.89 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 9da437e |
| bandwidth_ref2ps | at least 1.6 MHz, at most 2.4 MHz | 1.765 | 2.03 | 1.873 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 9da437e |
| bandwidth_ref1ps_stretch | at least 1.8 MHz, at most 2.2 MHz (stretch) | 1.764 | 2.14 | 1.89 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 9da437e |
| bandwidth_ref2ps_stretch | at least 1.8 MHz, at most 2.2 MHz (stretch) | 1.765 | 2.03 | 1.873 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 9da437e |
| gain_estimate | at most 10 % | 3.43 | 3.83 | 3.45 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 9da437e |
| gain_settling | at most 400 us | 1014 | 1200 | 1200 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 9da437e |
| single_tap_bias | at most 0.8 | 0.568 | 0.809 | 0.558 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 9da437e |
| freeze_return | at most 10 % | 13.54 | 0.26 | 5.85 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 9da437e |
| freeze_drift | no limit (stretch) | -53.49 | -39.46 | -25.25 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 9da437e |
| cold_start | at most 20 us | 17.65 | 16.37 | 17.73 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 9da437e |
| jitter | at most 15 ps | 16.05 |  |  |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 9da437e |
| jitter_stretch | at most 10 ps (stretch) | 16.05 |  |  |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 9da437e |
| lock_typical | at most 30 ps | 15.12 |  |  |  | extracted pll_vco, other blocks schematic | bench loop, CI, commit 9da437e |
| lock_corners | at most 30 ps | 15.12 | 14.23 | 17.04 |  | extracted pll_vco, other blocks schematic | bench loop, CI, commit 9da437e |
| model_agreement | at most 20 % | 9.83 | 0.98 | 4.09 |  | extracted pll_vco, other blocks schematic | bench loop, CI, commit 9da437e |
| reference_spur | at most -35 dBc | -59.92 | -67.5 | -57.83 |  | extracted pll_vco, other blocks schematic | bench loop, CI, commit 9da437e |
| analog_power | at most 22 mW | 16.8 |  |  |  | extracted pll_vco, other blocks schematic | bench loop, CI, commit 9da437e |
| duty_cycle | at least 45 %, at most 55 % |  |  |  | ss_hot sample 1: 51.23; ss_hot sample 2: 49.43; ss_hot sample 3: 47.85; ss_hot sample 4: 51.74; ss_hot sample 5: 49.3; ss_hot sample 6: 50.29; ss_hot sample 7: 50.41; ss_hot sample 8: 49.34; ss_hot sample 9: 49.79; ss_hot sample 10: 50.68 | extracted pll_vco, other blocks schematic | bench duty, CI, commit 9da437e |
| logic_bench | at most 0 | 7 |  |  |  | configured | bench logic, CI, commit 9da437e |
| logic_reset | at most 0 | 0 |  |  |  | configured | bench reset, CI, commit 9da437e |
| logic_setup_slack | at least 0 ns | 1.587 |  |  |  | configured | bench flow, CI, commit 9da437e |
| logic_hold_slack | at least 0 ns | 0.1082 |  |  |  | configured | bench flow, CI, commit 9da437e |
| logic_route | at most 0 | 0 |  |  |  | configured | bench flow, CI, commit 9da437e |
| bias_startup | at most 1 us | 0.2972 | 0.3882 | 0.2582 |  | schematic | bench bias, CI, commit 9da437e |
| div_ratio | at most 0 | 0 | 0 | 0 |  | schematic | bench div, CI, commit 9da437e |
| div_measure | at least 1 | 1 | 1 | 1 |  | schematic | bench div, CI, commit 9da437e |
| div_high_min | at least 5.5 ns | 6.017 | 6.046 | 6.006 |  | schematic | bench div, CI, commit 9da437e |
| div_high_max | at most 10.5 ns | 10.02 | 10.04 | 10 |  | schematic | bench div, CI, commit 9da437e |
| div_power | at most 1.5 mW | 0.4192 | 0.3888 | 0.4538 |  | schematic | bench div, CI, commit 9da437e |
| bpd_offset | at most 5 ps | 0.02441 | 1.733 | 1.44 |  | schematic | bench bpd, CI, commit 9da437e |
| bpd_aperture | at most 5 ps | 0.04883 | 0.04883 | 0.04883 |  | schematic | bench bpd, CI, commit 9da437e |
| bpd_resolve | at least 1 | 1 | 1 | 1 |  | schematic | bench bpd, CI, commit 9da437e |
| bpd_pin_skew | at least 49 ps, at most 51 ps | 50 | 50.22 | 50.11 |  | schematic | bench bpd, CI, commit 9da437e |
| duty_measure | at least 39.9 %, at most 40.1 % |  |  |  | ss_hot sample 1: 40; ss_hot sample 2: 40; ss_hot sample 3: 40; ss_hot sample 4: 40; ss_hot sample 5: 40; ss_hot sample 6: 40; ss_hot sample 7: 40; ss_hot sample 8: 40; ss_hot sample 9: 40; ss_hot sample 10: 40 | extracted pll_vco, other blocks schematic | bench duty, CI, commit 9da437e |
| dac_dnl | at most 0.5 LSB | 0.00934 | 0.01747 | 0.006142 |  | schematic | bench dac, CI, commit 9da437e |
| dac_carry | at most 0.5 LSB | 0.09678 | 0.0688 | 0.03295 |  | schematic | bench dac, CI, commit 9da437e |
| dac_match_carry | at most 0.5 LSB |  |  |  | tt sample 1: 0.1902; tt sample 2: 0.08378; tt sample 3: 0.1068; tt sample 4: 0.1285; tt sample 5: 0.0414; tt sample 6: 0.125; tt sample 7: 0.1525; tt sample 8: 0.2256; tt sample 9: 0.1887; tt sample 10: 0.1129 | schematic | bench dac_match, CI, commit 9da437e |
| bpd_match_offset | at most 5 ps |  |  |  | tt sample 1: 1.67; tt sample 2: 0.3136; tt sample 3: 1.638; tt sample 4: 1.438; tt sample 5: 0.991; tt sample 6: 3.038; tt sample 7: 1.493; tt sample 8: 1.146; tt sample 9: 1.483; tt sample 10: 1.222 | schematic | bench bpd_match, CI, commit 9da437e |
| temp_hold | at most 0 | 0 | 0 | 0 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 9da437e |
| drift_held | at least 40 K | 67 | 165 | 165 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 9da437e |
| drift_relock | at most 0 | 0 | 0 | 0 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 9da437e |
| drift_relock_time | no limit (stretch) | 9.98 | 9.98 | 8.62 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 9da437e |
| lpf_pole1 | at least 7.2 MHz, at most 8.8 MHz | 7.923 |  |  |  | extracted pll_vco, other blocks schematic | bench lpf, CI, commit 9da437e |
| lpf_pole2 | at least 14.4 MHz, at most 17.6 MHz | 16.61 |  |  |  | extracted pll_vco, other blocks schematic | bench lpf, CI, commit 9da437e |
| lpf_measure | at most 1 % | 8.991e-05 |  |  |  | extracted pll_vco, other blocks schematic | bench lpf, CI, commit 9da437e |
| model_dac_step | at most 0.5 LSB | 0.03244 | 0.1148 | 0.04044 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 9da437e |
| response_share | at least 0.98 | 0.9977 | 0.9898 | 0.9996 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench share, CI, commit 9da437e |
| loop_count | at most 0 | 0 | 0 | 0 |  | extracted pll_vco, other blocks schematic | bench loop, CI, commit 9da437e |
| loop_sign | at most 0 | 0 | 0 | 0 |  | extracted pll_vco, other blocks schematic | bench loop, CI, commit 9da437e |
| loop_phase | at most 30 ps | 42.08 | 18.23 | 46.95 |  | extracted pll_vco, other blocks schematic | bench loop, CI, commit 9da437e |
| model_limit_cycle_amplitude | at most 50 % | 21.4 | 16.5 | 10.5 |  | extracted pll_vco, other blocks schematic | bench loop, CI, commit 9da437e |
| model_limit_cycle_period | at most 50 % (stretch) | 23.2 | 30 | 6.2 |  | extracted pll_vco, other blocks schematic | bench loop, CI, commit 9da437e |
| cross_slow_band_low | at most 600 MHz |  |  |  | ss_hot temp=-40 vdd=1.71: 219.8 | extracted pll_vco, other blocks schematic | bench tuning, CI, commit 9da437e |
| cross_slow_band_high | at least 1000 MHz |  |  |  | ss_hot temp=-40 vdd=1.71: 1029 | extracted pll_vco, other blocks schematic | bench tuning, CI, commit 9da437e |
| cross_slow_band_overlap | at least 10 % |  |  |  | ss_hot temp=-40 vdd=1.71: 77.87 | extracted pll_vco, other blocks schematic | bench tuning, CI, commit 9da437e |
| cross_fast_band_low | at most 600 MHz |  |  |  | ff_cold temp=125 vdd=1.71: 429.8 | extracted pll_vco, other blocks schematic | bench tuning, CI, commit 9da437e |
| cross_fast_band_high | at least 1000 MHz |  |  |  | ff_cold temp=125 vdd=1.71: 1512 | extracted pll_vco, other blocks schematic | bench tuning, CI, commit 9da437e |
| cross_fast_band_overlap | at least 10 % |  |  |  | ff_cold temp=125 vdd=1.71: 64.19 | extracted pll_vco, other blocks schematic | bench tuning, CI, commit 9da437e |
| cross_bias_startup | at most 1 us |  |  |  | ss_hot temp=-40 vdd=1.71: 0.3892; ss_hot temp=125 vdd=1.71: 0.3882; ff_cold temp=-40 vdd=1.71: 0.2752; ff_cold temp=125 vdd=1.71: 0.3152 | schematic | bench bias, CI, commit 9da437e |
| cross_slow_div_ratio | at most 0 |  |  |  | ss_hot temp=-40 vdd=1.71: 0 | schematic | bench div, CI, commit 9da437e |
| cross_fast_div_ratio | at most 0 |  |  |  | ff_cold temp=125 vdd=1.71: 0 | schematic | bench div, CI, commit 9da437e |
| cross_slow_bpd_offset | at most 5 ps |  |  |  | ss_hot temp=-40 vdd=1.71: 1.392 | schematic | bench bpd, CI, commit 9da437e |
| cross_fast_bpd_offset | at most 5 ps |  |  |  | ff_cold temp=125 vdd=1.71: 0.7568 | schematic | bench bpd, CI, commit 9da437e |
| cross_slow_dac_dnl | at most 0.5 LSB |  |  |  | ss_hot temp=-40 vdd=1.71: 0.02532 | schematic | bench dac, CI, commit 9da437e |
| cross_fast_dac_dnl | at most 0.5 LSB |  |  |  | ff_cold temp=125 vdd=1.71: 0.006892 | schematic | bench dac, CI, commit 9da437e |

In short, the run above meets every row of the table but six, leaving aside the stretch rows, which gate nothing, and each of the six stands in `signoff/pending`. g's settling within 400 us fails at every corner (1014, 1200 and 1200 us at tt, ss_hot and ff_cold, the worst seed from the preset, 0.6 G and 1.5 G). From the preset alone g settles in 274 us at tt, but it fails at ss_hot and ff_cold, where a seed from the preset never stays within 10% of G in 1200 us. The freeze test fails at tt, where the bandwidth returns within 13.54% against 10% (0.26% at ss_hot and 5.85% at ff_cold are met). One tap reads 0.809 G at ss_hot against 0.8, the jitter estimate at tt is 16.05 ps against 15 ps, the logic bench fails 7 of its 58 checks, and the ten transistor cycles' phase error reaches 42.08 ps at tt and 46.95 ps at ff_cold against 30 ps.

## Blocks

The figures here come from `signoff sim signoff/pll.toml BENCH` runs made while the blocks were designed, one corner a run, on the circuits of this release (the vco row from the run of 21 December after the output duty's tap buffers were placed, the tuning and duty rows from the CI run on commit c63fb21, the lock points and the filter's poles from the bench model runs that wrote the block files in tests/cases, 23:30 to 23:33 UTC that day). pll_vco is the extracted layout in every run below except where a row says schematic, and the other blocks are schematic. Corners are tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, high resistors and capacitors) and ff_cold (ff, 1.89 V, -40 °C, low). The crossings are ss at -40 °C and 1.71 V, and ff at 125 °C and 1.71 V.

| Block | Figure | tt | ss_hot | ff_cold | Crossings (ss, ff) | Bench |
|---|---|---|---|---|---|---|
| pll_bias | start-up after a 200 ns supply ramp | 0.30 us | 0.39 us | 0.26 us | 0.39, 0.32 us | bias |
| pll_bias | ibias_dac, ibias_vi, ibias_ring (operating point, bias alone) | 157.8, 9.85, 19.7 uA | | | | private deck |
| pll_bias | power | 0.81 mW | 0.63 mW | 1.02 mW | | bias |
| pll_dac | worst DNL | 0.012 LSB | 0.081 LSB | 0.006 LSB | 0.012, 0.008 LSB | dac |
| pll_dac | mean error toggling 63/64, 127/128, 191/192 | -0.07, -0.10, -0.05 LSB | 0.03, -0.01, 0.07 LSB | 0.01, -0.08, 0.01 LSB | worst 0.17, 0.10 LSB | dac |
| pll_dac | power | 0.94 mW | 0.92 mW | 1.01 mW | 0.59, 0.81 mW | dac |
| pll_vco | range over 32 bands, code 0 to 255 (extracted; CI, commit c63fb21) | 323.9 to 1353.2 MHz | 224.5 to 1032.0 MHz | 465.7 to 1843.4 MHz | 219.9 to 1027.2, 430.3 to 1515.4 MHz | tuning |
| pll_vco | least overlap of adjacent bands (extracted; CI, commit c63fb21) | 73.5% | 69.1% | 77.0% | 77.8%, 64.4% | tuning |
| pll_vco, pll_obuf | output duty cycle at 1000 MHz into 200 fF, ten mismatch samples, no trim (extracted; CI, commit c63fb21) | | 47.9 to 51.7% (mean 50.0%) | | | duty |
| pll_vco | lock point for 1000 MHz, band and code (extracted) | 27, 126.65 | 31, 214.40 | 19, 132.41 | | model |
| pll_lpf | poles from the DAC's output to vctrl at code 128, with the DAC and the V-to-I's gate on it (bench model's three-pole fit) | 7.67, 17.62 MHz | 5.98, 13.27 MHz | 9.74, 23.42 MHz | | model |
| pll_lpf | the same poles from bench lpf at code 128 | 7.94, 16.67 MHz | | | | lpf |
| pll_vco | least margin of the band span over 600 to 1000 MHz, ideal bias (extracted) | 22.3% | 9.7% | 18.9% | | vco (signoff/vco.toml) |
| pll_vco | ring at band 15, code 128 against temperature (schematic) | -0.004 %/K over -40 to 125 °C | | | | private deck |
| pll_div | wrong ratios, N = 12 to 20 at 1 and 1.6 GHz | 0 | 0 | 0 | 0, 0 | div |
| pll_bpd | decision offset | | | | 0.02, 2.56 ps | bpd |

pll_vco measures 2730 by 121 um (3.31e5 um^2). Its devices sit in one row under a channel of metal3 tracks, with the bank's MIM capacitors above the channel, and the three stages and their ring tracks are alike. DRC (KLayout deck and Magic's full rules) is clean and LVS matches. The drawn wiring, about 200 fF on each ring node, takes the place of the schematic's fixed loads, so the schematic alone runs about 2.5 times faster than the drawn cell and is not used in any bench. The benches simulate Magic's capacitance-only extraction with the fingers of each device merged into one instance (the note "Extracted VCO: one instance per device").

![pll_vco as drawn](layout_vco.png)

The bias feeds the DAC, the V-to-I and the ring from one degenerated output diode whose gate line is filtered at 1.7 kHz, with the filter resistor shorted for about 3 us after start-up. A branch whose current falls with temperature is mixed in ahead of that diode, fifteen parts to one of the beta multiplier's, which makes the ring's frequency at a fixed code flat over temperature. The DAC's dump is servoed to iout, and each cell's two switches are driven from the two outputs of its flop, so steering across a carry moves no drain node. The V-to-I runs its degenerated pair from 600 uA tails, and its starving diodes are longer than the ring's starving devices (pmos 320/0.5, nmos 164/1), because their noise reaches the ring unfiltered (the note "V-to-I and starving mirror: noise into the ring").

## Logic flow

pll_ctrl (eight taps, lag 1) goes through the kit's stock OpenROAD flow on sky130hd with `make flow`: `flow/config.mk` and `flow/pll_ctrl.sdc`, timed and repaired at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5% derate, on the 50 MHz reference and the 125 MHz divider count clock. Both half-cycle paths of the loop are constrained against the falling reference edge: early as an input delay (2.0 ns max, 0.25 ns min), which must pass the loop filter and the modulator into the code register by the next rising edge, and the code as an output delay into the DAC's falling-edge register (1.0 ns max, -0.2 ns min). The script prints the worst setup and hold slack over both corners, the slack of each half-cycle path by name and the router's violations (the note "The logic in the stock flow").

Bench flow of `signoff/pll.toml` runs the same script in CI, on all the machine's cores, and prints the cells of each module after synthesis. In a design run on eight cores (`signoff sim signoff/pll.toml flow` on the logic of commit dc397e3) synthesis with Booth multipliers and carry-save trees mapped into gates (the note "Full adders in the estimator's FIR") gave 37,599 routed cells with 219,300 um^2 of cell area, and the routed logic on OpenRCX parasitics met all three flow rows: worst setup slack +1.587 ns (the early path +1.746 ns, the code's path +3.900 ns), worst hold slack +0.108 ns, and 0 routing violations.

| Module | Cells after synthesis |
|---|---|
| gain_lms | 31,413 |
| loop_filter | 2,727 |
| pll_ctrl (registers and glue) | 569 |
| dsm | 568 |
| band_search | 558 |
| sequencer | 488 |
| lock_detect | 290 |
| freq_count | 157 |
| pll_core | 150 |
| cycle_slip | 129 |

The estimator's fast path along two fixed shapes takes about 11,900 of gain_lms's cells. With the single step-size ladder before it, gain_lms took 19,508 cells and the whole flow 28 CPU minutes on two cores (design run on the commit before it).

## Loop settings

The loop runs at beta = 0.12 and alpha = beta/32. The bandwidth of a bang-bang loop depends on the jitter at its detector, which the estimator tracks through g, so these coefficients set a closed-loop bandwidth near 2 MHz once g has converged. In the loop bench, which has no noise, g is preset to 1.0 and the estimator is off, because the detector's gain there is set by the loop's own limit cycle rather than by jitter.

The modulator's quantizer step is 1 code for training and tracking alike, the reset value of the step field. One code is N·KT at the lock point, 28.9 ps at tt, 21.7 ps at ss_hot and 29.8 ps at ff_cold for N = 16 (bench model's block files of 21 December, 23:30 to 23:33 UTC). The model compared 1 and 2 codes: at 2 codes g converges faster but reads further above G, because the dither is then most of the detector's input, and the modulator's share of the jitter at tt rises from 2.8 to 5.0 ps (the notes "Loop model: one quantizer step for training and tracking" and "Gain estimator: settling within 400 us").

The estimator trains its eight taps at two rates. Along two fixed shapes, the loop's mean normalised response over the three corners and its stretch from ss_hot to ff_cold, the step is 2^-9 for the first 8192 cycles and halves as the training age doubles, down to 2^-13. Every tap also learns on its own at 2^-14. g is the sum of the taps. The shapes follow the tuning filter's poles, so a change to the filter or the ring that lengthens the loop's response must come with new shapes.

## Open items

See `signoff/pending`. In short: g's settling within 400 us at every corner, after five recorded forms of the estimator; the freeze test at tt (13.54% against 10%); the jitter estimate at tt (16.05 ps against 15 ps), after three recorded attempts; one tap at ss_hot (0.809 against 0.8); the logic bench's seven failed checks; the ten transistor cycles' phase error at tt and ff_cold (42.08 and 46.95 ps against 30 ps); the second pole by bench model's better fit (18.05 MHz against the window's 17.6); and the redrawn VCO's findings, which are not built yet.

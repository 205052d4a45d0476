# paced-core

paced-core is the core clock generator of a many-core accelerator on SKY130. It is an integer-N bang-bang digital PLL that multiplies a 50 MHz reference by N = 12 to 20, giving 600 to 1000 MHz from a 1.8 V supply. The logic divides the detector's output by an estimate g of the loop gain, learnt in the background by an eight-tap LMS filter, so the loop bandwidth stays at 2 MHz across process, supply, temperature and reference jitter.

```
 ref 50 MHz ──┬────────────────────────────────────────────────► logic clock
              ▼
        ┌──────────┐ early ┌─────────────┐ code ┌─────┐ I ┌────────┐ V ┌────────┐ I ┌──────────────┐
 div ──►│ pll_bpd  ├──────►│ pll_ctrl    ├─────►│ DAC ├──►│ RC 2nd ├──►│ V-to-I ├──►│ 3-stage ring ├──┬──► pll_obuf ─► clk_out (200 fF)
        │ TSPC +   │       │ PI on 1/g   │      └─────┘   │ order  │   └────────┘   │ + band bank  │  │
        │ retiming │       │ ΔΣ, LMS g   │                └────────┘                └──────────────┘  │
        └──────────┘       │ band search ├── band ──────────────────────────────────────►             │
              ▲            │ sequencer   │◄── freq count ◄── div                                     │
              │            │ lock, regs  │◄──► register bus, lock, loss_of_lock                      │
              │            └─────────────┘        pll_bias feeds DAC, V-to-I, ring                   │
              └──────────────────────────────── pll_div (TSPC, ÷N) ◄─────────────────────────────────┘
```

## Results

pll_vco, the ring with its band bank and V-to-I, is drawn in Magic and every bench simulates its capacitance-only extraction; the other blocks are schematic. Corners are tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C) and ff_cold (ff, 1.89 V, -40 °C), and the crossings are ss at -40 °C and ff at 125 °C, both at 1.71 V. Model figures come from the event-driven loop model on the block parameters that the same run measured at that corner, with the device noise of the ring and the tuning path at every corner, estimated from .noise and the ring's impulse sensitivity function.

The table below is written by `tools/results_table.py` from the values of the whole CI run on commit 9da437e (clean clone, `.ci/run`), one figure a row and corner. Source "schematic" means every block in the run is schematic. pll_vco is the extracted layout in every bench that simulates it (tuning, model and loop). Random jitter is an estimate from .noise of the tuning path and the ring's impulse sensitivity, not a measured figure.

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

In the same CI run `signoff run signoff/vco.toml` judged the drawn cell alone and gave SIGNOFF PASS: DRC in the KLayout deck and Magic's full rules, LVS, extraction, its band row and the planted layout slip caught by LVS. `signoff run signoff/pll.toml` ended SIGNOFF OPEN: 56 of its 62 rows were met, the six that miss are all in `signoff/pending`, and the three planted faults were caught. The run took 3205 s on 8 cores and 396 CPU minutes, against 1456 s and 173 CPU minutes for the run on commit b361240 on another machine. On this machine under the same load bench model alone took 31.9, 25.6 and 34.1 CPU minutes at tt, ss_hot and ff_cold (13.9, 10.5 and 12.9 in that run, with the same work but the cold start sweep, which costs about 12 s a corner), and the flow's detailed router took 89 CPU minutes on eight threads, so CI's time on a 2-core machine is not known from this run (`signoff/pending`, ci_cpu_time).

What misses, and why, is in `signoff/pending`, which CI prints. The band rows are met on the extracted VCO at every corner and crossing, though at ss_hot 1000 MHz needs the top band (band_high 1030 MHz). The output duty cycle is 47.9 to 51.7% over ten mismatch samples at ss_hot. Over ten mismatch samples at tt the DAC's major carries step within 0.23 LSB and the detector flips within 3.0 ps. The tuning filter's poles sit at 7.9 and 16.6 MHz at tt, and eight lags hold 0.990 to 1.000 of the loop's response at every corner. The model locks within 17.7 us from every one of 40 start phases of the ring against the reference, at every N from 12 to 20 and every corner, calibrates the bandwidth to 1.76 to 2.14 MHz at 1 and 2 ps of reference jitter with g within 3.9% of G, and holds lock through the whole -40 to 125 °C range from each corner's temperature (67 K at tt); a drift past what the lock holds ends in loss of lock and a relock within 10.0 us. The jitter estimate is 16.1 ps at tt against 15 ps, with the V-to-I's share the largest. g's settling takes over 400 us in the worst seed at every corner (1014, 1200 and 1200 us), the freeze test returns within 13.5% at tt against 10% (met at ss_hot and ff_cold), and one tap holds 0.809 G at ss_hot against 0.8. The transistor loop holds its lock error within 17.1 ps at every corner with no count or sign error, and its step response agrees with the model's within 9.8%, but the ten transistor cycles' phase error reaches 42.1 ps at tt and 47.0 ps at ff_cold against 30 ps. The logic's flow runs in CI and meets its three rows. A redrawn VCO with the ring's fixed current out of the tuning path (jitter 8.1 ps in the model at tt) is drawn and passes its own sign-off, but it is not merged yet, because two benches find no operating point on it at ss_hot (`signoff/pending`, vco_redraw). No limit has been eased.

### Layout of pll_vco

![pll_vco as drawn](doc/layout_vco.png)

One row of devices under a channel of metal3 tracks, with the bank's MIM capacitors above it (2730 by 121 um, `layout/pll_vco.tcl`). DRC and LVS are clean, and `signoff/vco.toml` judges the drawn cell alone.

### Lock transient at tt

![Lock transient at tt](doc/lock_transient_tt.png)

The settling run at tt from the CI run on commit c63fb21: bias, DAC, filter and detector as transistors, the ring and divider as a stand-in fitted at the corner, the logic Verilated. The DAC register holds the preset's integer part (126 for 126.56) until the logic acts, so the phase runs up to +78 ps first. The loop has pulled it back to +51 ps when the -100 ps step comes, and then holds its bang-bang limit cycle within 18.1 ps.

### Tuning curves at tt

![Tuning curves at tt](doc/tuning_tt.png)

Each band's line joins its two measured ends, codes 0 and 255 (tuning bench at tt on the extracted pll_vco, from the CI run on commit c63fb21).

### Phase noise at tt

![Phase noise at tt by source](doc/phase_noise_tt.png)

Phase noise by source at 800 MHz, from the model at tt in the CI run on commit c63fb21, with generators sized by .noise of the tuning path and the ring's impulse sensitivity function (an estimate, not a measurement). The V-to-I leads inside the loop's bandwidth, and the loop's bang-bang limit cycle shapes the total, so the total is somewhat more than the sum of the sources. The run's loop sits at about 1.7 MHz.

## Using it

Two commands set up a fresh machine and run everything. The first runs the main job, the two-run loop and the model at the typical corner, and prints the table of results. It took 8 minutes on 8 cores (20 CPU minutes, run on commit 87b0020), most of it bench model's block measurements in ngspice, and it exits 1 while any row misses. After each bench's log it prints how many rows were not measured and how many missed, and `signoff/pending` says why each miss stands. The second builds everything from source and runs the project's tests.

```
make loop
make test
```

Both install the Debian packages they need (`tools/setup.sh`). The EDA tools (ngspice, Verilator, Icarus Verilog, Yosys) and the SKY130 kit under `$PDK_ROOT` come with the machine.

The logic's flow is `make flow`: pll_ctrl through the kit's stock OpenROAD flow on sky130hd (`flow/config.mk`, `flow/pll_ctrl.sdc`), with both half-cycle paths of the loop constrained against the falling reference edge, printing the worst setup and hold slack at the slow and fast corners, the router's violations and the cells of each module after synthesis. It is also bench flow of the sign-off, on every core of the machine. In a design run on two cores it took 22 minutes (42 CPU minutes) and met the three flow rows (setup slack +1.91 ns, hold slack +0.11 ns, no violations).

The whole transistor loop (every block as transistors for about 130 reference cycles) is `make loop-full`. It takes over two hours at tt on one core, so CI does not run it. Its runs are recorded in the note "The whole transistor loop at tt".

The project needs `signoff`, the sign-off command installed on the machine. `make signoff` draws pll_vco (`make layout`) and runs `signoff run signoff/pll.toml`, which simulates every bench at the typical, slow-hot and fast-cold corners and at the crossings and holds each figure to the specification, then `signoff run signoff/vco.toml`, which checks the drawn cell (DRC, LVS, extraction and its own row). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items, `signoff/pending`, which CI prints. CI (`.ci/run`) runs the tests and the whole sign-off.

## How the loop is judged

The whole transistor loop takes over two hours a corner, so the loop bench uses the specification's two runs at every corner. The settling run keeps the bias, DAC, filter and detector as transistors with the logic acting through d_cosim, and replaces the ring and divider by a phase integrator fitted at the corner to open-loop runs of the same netlist. It starts at the exact fractional code for 1000 MHz, takes a 100 ps reference step and holds 40 cycles, which gives the lock error. Ten reference cycles on transistors alone, started in lock with the logic acting from reset, then show that every divided period holds N ring edges, that each of the detector's decisions has the sign of the measured phase error and each code follows the decisions, and that the phase error stays within 30 ps, and give the reference spur and the analog power. `make loop-slips` runs those ten cycles alone on copies with the divider at N - 1 or N + 1 or the detector inverted and checks that they fail (about 17 CPU minutes, outside CI; note "The ten cycles' count and sign checks"). The model runs the settling run's condition without noise, and the two phase-error trajectories are compared.

The model (`model/`) is an event-driven C++ loop simulator around the Verilated `pll_ctrl`. Its events are the reference's and the divider's edges, and the ring's phase is advanced analytically from the filter's state between them. Bench `model` measures at the corner, from the corner's own netlist, what the model needs (the ring's frequency by band and control voltage, N·KT near each target, the DAC's bit steps, the filter's poles, the detector's offset, the divider's delay, the bias start-up and the ring at the freeze test's other supply) and runs the model's rows on it. The self-checking logic bench (`tests/logic/`) closes its loops around the model with each corner's block parameters kept in `tests/cases/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one hand-written SPICE subcircuit a block, and pll_analog, which joins them |
| rtl/ | SystemVerilog of the loop logic (pll_ctrl and its blocks) and the d_cosim wrapper of the loop datapath |
| flow/ | the stock OpenROAD flow's configuration and constraints for pll_ctrl, and its report script |
| firmware/ | the C bring-up code on the register bus |
| layout/ | the Magic script that draws pll_vco |
| mk/ | the Makefile's parts, one a suite or target group |
| model/ | the event-driven loop model in C++ and the discrete-time loop of the estimator test |
| benches/ | ngspice decks for the block benches, the loop bench (benches/loop), the model bench and its noise decks, the duty bench and the flow script |
| tests/ | the project's own tests, cases it wrote (tests/cases) and planted faults (tests/faults) |
| tools/ | the loop's measurement code, plot scripts, the main job and set-up |
| signoff/ | the sign-off configuration, the specification's limits and the open items |
| doc/ | datasheet, design review, design notes and plots |

The datasheet (`doc/datasheet.md`) has the registers, the pins and the blocks' own figures, and `doc/design_review.rst` the review of the plan and of the first closed loop.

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

The table below is written by `tools/results_table.py` from the values of the whole CI run on commit 712f0b2 (clean clone, `.ci/run`), one figure a row and corner. Source "schematic" means every block in the run is schematic. pll_vco is the extracted layout in every bench that simulates it (tuning, model and loop). Random jitter is an estimate from .noise of the tuning path and the ring's impulse sensitivity, not a measured figure.

| Row | Limit | tt | ss_hot | ff_cold | Other points | Source | Run |
|---|---|---|---|---|---|---|---|
| band_low | at most 600 MHz | 324.1 | 224.7 | 466.2 |  | extracted pll_vco, other blocks schematic | bench tuning, CI, commit 712f0b2 |
| band_high | at least 1000 MHz | 1365 | 1041 | 1872 |  | extracted pll_vco, other blocks schematic | bench tuning, CI, commit 712f0b2 |
| band_overlap | at least 10 % | 73.43 | 69.11 | 77.34 |  | extracted pll_vco, other blocks schematic | bench tuning, CI, commit 712f0b2 |
| bandwidth_ref1ps | at least 1.6 MHz, at most 2.4 MHz | 2.071 | 2.284 | 1.913 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 712f0b2 |
| bandwidth_ref2ps | at least 1.6 MHz, at most 2.4 MHz | 2.023 | 2.218 | 1.807 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 712f0b2 |
| bandwidth_ref1ps_stretch | at least 1.8 MHz, at most 2.2 MHz (stretch) | 2.071 | 2.284 | 1.913 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 712f0b2 |
| bandwidth_ref2ps_stretch | at least 1.8 MHz, at most 2.2 MHz (stretch) | 2.023 | 2.218 | 1.807 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 712f0b2 |
| gain_estimate | at most 10 % | 7.41 | 8.18 | 19.15 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 712f0b2 |
| gain_settling | at most 400 us | 1200 | 1200 | 1200 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 712f0b2 |
| single_tap_bias | at most 0.8 | 0.655 | 0.796 | 0.623 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 712f0b2 |
| freeze_return | at most 10 % | 2.23 | 0.08 | 9.69 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 712f0b2 |
| freeze_drift | no limit (stretch) | -30.66 | -23.14 | -17.88 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 712f0b2 |
| cold_start | at most 20 us | 13.81 | 13.81 | 15.17 |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 712f0b2 |
| jitter | at most 15 ps | 15.9 |  |  |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 712f0b2 |
| jitter_stretch | at most 10 ps (stretch) | 15.9 |  |  |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 712f0b2 |
| lock_typical | at most 30 ps | 11.4 |  |  |  | extracted pll_vco, other blocks schematic | bench loop, CI, commit 712f0b2 |
| lock_corners | at most 30 ps | 11.4 | 16.42 | 13.15 |  | extracted pll_vco, other blocks schematic | bench loop, CI, commit 712f0b2 |
| model_agreement | at most 20 % | 25.57 | 9.21 | 26.79 |  | extracted pll_vco, other blocks schematic | bench loop, CI, commit 712f0b2 |
| reference_spur | at most -35 dBc | -58.9 | -62.82 | -55.49 |  | extracted pll_vco, other blocks schematic | bench loop, CI, commit 712f0b2 |
| analog_power | at most 22 mW | 16.94 |  |  |  | extracted pll_vco, other blocks schematic | bench loop, CI, commit 712f0b2 |
| duty_cycle | at least 45 %, at most 55 % |  |  |  |  | not measured |  |
| logic_bench | at most 0 | 6 |  |  |  | configured | bench logic, CI, commit 712f0b2 |
| logic_reset | at most 0 | 0 |  |  |  | configured | bench reset, CI, commit 712f0b2 |
| logic_setup_slack | at least 0 ns |  |  |  |  | not measured |  |
| logic_hold_slack | at least 0 ns |  |  |  |  | not measured |  |
| logic_route | at most 0 |  |  |  |  | not measured |  |
| bias_startup | at most 1 us | 0.2972 | 0.3882 | 0.2582 |  | schematic | bench bias, CI, commit 712f0b2 |
| div_ratio | at most 0 | 0 | 0 | 0 |  | schematic | bench div, CI, commit 712f0b2 |
| div_measure | at least 1 | 1 | 1 | 1 |  | schematic | bench div, CI, commit 712f0b2 |
| div_high_min | at least 5.5 ns | 6.017 | 6.046 | 6.006 |  | schematic | bench div, CI, commit 712f0b2 |
| div_high_max | at most 10.5 ns | 10.02 | 10.04 | 10 |  | schematic | bench div, CI, commit 712f0b2 |
| div_power | at most 1.5 mW | 0.4192 | 0.3888 | 0.4538 |  | schematic | bench div, CI, commit 712f0b2 |
| bpd_offset | at most 5 ps | 0.1709 | 1.44 | 0.2686 |  | schematic | bench bpd, CI, commit 712f0b2 |
| bpd_aperture | at most 5 ps | 0.04883 | 0.04883 | 0.04883 |  | schematic | bench bpd, CI, commit 712f0b2 |
| bpd_resolve | at least 1 | 1 | 1 | 1 |  | schematic | bench bpd, CI, commit 712f0b2 |
| bpd_pin_skew | at least 49 ps, at most 51 ps | 50.16 | 50.12 | 50.04 |  | schematic | bench bpd, CI, commit 712f0b2 |
| dac_dnl | at most 0.5 LSB | 0.01159 | 0.01708 | 0.01069 |  | schematic | bench dac, CI, commit 712f0b2 |
| dac_carry | at most 0.5 LSB | 0.1039 | 0.04721 | 0.04067 |  | schematic | bench dac, CI, commit 712f0b2 |
| temp_hold | at most 0 | 0 | 1 |  |  | model on block parameters measured from the netlists (extracted pll_vco, other blocks schematic) | bench model, CI, commit 712f0b2 |
| loop_count | at most 0 | 0 | 0 | 0 |  | extracted pll_vco, other blocks schematic | bench loop, CI, commit 712f0b2 |
| loop_sign | at most 0 | 0 | 0 | 0 |  | extracted pll_vco, other blocks schematic | bench loop, CI, commit 712f0b2 |
| cross_slow_band_low | at most 600 MHz |  |  |  | ss_hot temp=-40 vdd=1.71: 220 | extracted pll_vco, other blocks schematic | bench tuning, CI, commit 712f0b2 |
| cross_slow_band_high | at least 1000 MHz |  |  |  | ss_hot temp=-40 vdd=1.71: 1034 | extracted pll_vco, other blocks schematic | bench tuning, CI, commit 712f0b2 |
| cross_slow_band_overlap | at least 10 % |  |  |  | ss_hot temp=-40 vdd=1.71: 77.76 | extracted pll_vco, other blocks schematic | bench tuning, CI, commit 712f0b2 |
| cross_fast_band_low | at most 600 MHz |  |  |  | ff_cold temp=125 vdd=1.71: 431 | extracted pll_vco, other blocks schematic | bench tuning, CI, commit 712f0b2 |
| cross_fast_band_high | at least 1000 MHz |  |  |  | ff_cold temp=125 vdd=1.71: 1535 | extracted pll_vco, other blocks schematic | bench tuning, CI, commit 712f0b2 |
| cross_fast_band_overlap | at least 10 % |  |  |  | ff_cold temp=125 vdd=1.71: 64.34 | extracted pll_vco, other blocks schematic | bench tuning, CI, commit 712f0b2 |
| cross_bias_startup | at most 1 us |  |  |  | ss_hot temp=-40 vdd=1.71: 0.3892; ss_hot temp=125 vdd=1.71: 0.3882; ff_cold temp=-40 vdd=1.71: 0.2752; ff_cold temp=125 vdd=1.71: 0.3152 | schematic | bench bias, CI, commit 712f0b2 |
| cross_slow_div_ratio | at most 0 |  |  |  | ss_hot temp=-40 vdd=1.71: 0 | schematic | bench div, CI, commit 712f0b2 |
| cross_fast_div_ratio | at most 0 |  |  |  | ff_cold temp=125 vdd=1.71: 0 | schematic | bench div, CI, commit 712f0b2 |
| cross_slow_bpd_offset | at most 5 ps |  |  |  | ss_hot temp=-40 vdd=1.71: 0.02441 | schematic | bench bpd, CI, commit 712f0b2 |
| cross_fast_bpd_offset | at most 5 ps |  |  |  | ff_cold temp=125 vdd=1.71: 2.563 | schematic | bench bpd, CI, commit 712f0b2 |
| cross_slow_dac_dnl | at most 0.5 LSB |  |  |  | ss_hot temp=-40 vdd=1.71: 0.03255 | schematic | bench dac, CI, commit 712f0b2 |
| cross_fast_dac_dnl | at most 0.5 LSB |  |  |  | ff_cold temp=125 vdd=1.71: 0.00778 | schematic | bench dac, CI, commit 712f0b2 |

In the same CI run `signoff run signoff/vco.toml` judged the drawn cell alone and gave SIGNOFF PASS: DRC in the KLayout deck and Magic's full rules, LVS, extraction, the planted layout slip caught by LVS, and vco_band_cover at 22.3%, 9.7% and 18.9% at tt, ss_hot and ff_cold (at least 5%). CI took 50 minutes on 8 cores (`signoff/pending`, ci_time, for two cores).

What misses, and why, is in `signoff/pending`, which CI prints. The model now locks every seed within 15.2 us at all three corners and reads the calibrated bandwidth at 1.8 to 2.3 MHz. The jitter estimate at tt is 15.9 ps against 15 ps, with the V-to-I's input current still the largest source. g's settling from a preset 0.6 or 1.5 times G is too slow at every corner, and the estimate reads 19% high at ff_cold. The transistor loop holds its lock error within 16.4 ps at every corner after the settling run's stand-in was fitted against vctrl without the ring's kickback. The model's trajectory agrees within 9.2% at ss_hot but not at tt and ff_cold. The flow, the duty-cycle bench and the bring-up code are not built yet. No limit has been eased.

### Layout of pll_vco

![pll_vco as drawn](doc/layout_vco.png)

One row of devices under a channel of metal3 tracks, with the bank's MIM capacitors above it (2730 by 121 um, `layout/pll_vco.tcl`). DRC and LVS are clean, and `signoff/vco.toml` judges the drawn cell alone.

### Lock transient at tt

![Lock transient at tt](doc/lock_transient_tt.png)

The settling run at tt from the CI run: bias, DAC, filter and detector as transistors, the ring and divider as a stand-in fitted at the corner, the logic Verilated. The DAC register holds the preset's integer part (121 for 121.82) until the logic acts, so the phase runs up to +125 ps first. The loop has pulled it back to +104 ps when the -100 ps step comes, and then holds its bang-bang limit cycle within 11.4 ps.

### Tuning curves at tt

![Tuning curves at tt](doc/tuning_tt.png)

Each band's line joins its two measured ends, codes 0 and 255 (tuning bench at tt on the extracted pll_vco, from the CI run).

### Phase noise at tt

![Phase noise at tt by source](doc/phase_noise_tt.png)

Phase noise by source at 800 MHz, from the model at tt in the CI run, with generators sized by .noise of the tuning path and the ring's impulse sensitivity function (an estimate, not a measurement). The V-to-I leads inside the loop's bandwidth, and the loop's bang-bang limit cycle shapes the total, so the total is somewhat more than the sum of the sources.

## Using it

Two commands set up a fresh machine and run everything. The first runs the main job, the two-run loop and the model at the typical corner, and prints the table of results. It takes about 25 minutes on two cores, most of it the loop bench's settling run and ten transistor cycles. The second builds everything from source and runs the project's tests.

```
make loop
make test
```

Both install the Debian packages they need (`tools/setup.sh`). The EDA tools (ngspice, Verilator, Icarus Verilog, Yosys) and the SKY130 kit under `$PDK_ROOT` come with the machine.

The whole transistor loop (every block as transistors for about 130 reference cycles) is `make loop-full`. It takes over two hours at tt on one core, so CI does not run it. Its runs are recorded in `doc/notes/loop-whole-transistor.md`.

The project needs `signoff`, the sign-off command installed on the machine. `make signoff` draws pll_vco (`make layout`) and runs `signoff run signoff/pll.toml`, which simulates every bench at the typical, slow-hot and fast-cold corners and at the crossings and holds each figure to the specification, then `signoff run signoff/vco.toml`, which checks the drawn cell (DRC, LVS, extraction and its own row). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items, `signoff/pending`, which CI prints. CI (`.ci/run`) runs the tests and the whole sign-off.

## How the loop is judged

The whole transistor loop takes over two hours a corner, so the loop bench uses the specification's two runs at every corner. The settling run keeps the bias, DAC, filter and detector as transistors with the logic acting through d_cosim, and replaces the ring and divider by a phase integrator fitted at the corner to open-loop runs of the same netlist. It starts at the exact fractional code for 1000 MHz, takes a 100 ps reference step and holds 40 cycles, which gives the lock error. Ten reference cycles on transistors alone, started in lock with the logic acting from reset, then show that every reference cycle holds N ring edges and that every correction has the right sign, and give the reference spur and the analog power. The model runs the settling run's condition without noise, and the two phase-error trajectories are compared.

The model (`model/`) is an event-driven C++ loop simulator around the Verilated `pll_ctrl`. Its events are the reference's and the divider's edges, and the ring's phase is advanced analytically from the filter's state between them. Bench `model` measures at the corner, from the corner's own netlist, what the model needs (the ring's frequency by band and control voltage, N·KT near each target, the DAC's bit steps, the filter's poles, the detector's offset, the divider's delay, the bias start-up and the ring at the freeze test's other supply) and runs the model's rows on it. The self-checking logic bench (`tests/logic/`) closes its loops around the model with each corner's block parameters kept in `tests/cases/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one hand-written SPICE subcircuit a block, and pll_analog, which joins them |
| rtl/ | SystemVerilog of the loop logic (pll_ctrl and its blocks) and the d_cosim wrapper of the loop datapath |
| model/ | the event-driven loop model in C++ and the discrete-time loop of the estimator test |
| benches/ | ngspice decks for the block benches, the loop bench (benches/loop), the model bench and its noise decks |
| tests/ | the project's own tests, cases it wrote (tests/cases) and planted faults (tests/faults) |
| tools/ | the loop's measurement code, plot scripts, the main job and set-up |
| signoff/ | the sign-off configuration, the specification's limits and the open items |
| doc/ | datasheet, design review, design notes and plots |

The datasheet (`doc/datasheet.md`) has the registers, the pins and the blocks' own figures, and `doc/design_review.rst` the review of the plan and of the first closed loop.

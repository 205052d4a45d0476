# paced-core

paced-core is the core clock generator of a many-core accelerator on SKY130. It is an integer-N bang-bang digital PLL that multiplies a 50 MHz reference by N = 12 to 20, giving 600 to 1000 MHz from a 1.8 V supply. The logic divides the detector's output by an estimate g of the loop gain, learnt in the background by an eight-tap LMS filter, so the loop bandwidth stays at 2 MHz across process, supply, temperature and reference jitter.

```
 ref 50 MHz ──┬────────────────────────────────────────────────► logic clock
              ▼
        ┌──────────┐ early ┌────────────┐ code ┌─────┐ I ┌────────┐ V ┌────────┐ I ┌──────────────┐
 div ──►│ pll_bpd  ├──────►│ pll_core   ├─────►│ DAC ├──►│ RC 2nd ├──►│ V-to-I ├──►│ 3-stage ring ├──┬──► pll_obuf ─► clk_out (200 fF)
        │ TSPC +   │       │ PI on 1/g  │      └─────┘   │ order  │   └────────┘   │ + band bank  │  │
        │ retiming │       │ ΔΣ, LMS g  │                └────────┘                └──────────────┘  │
        └──────────┘       └────────────┘                    pll_bias feeds DAC, V-to-I, ring      │
              ▲                                                                                    │
              └──────────────────────────────── pll_div (TSPC, ÷N) ◄───────────────────────────────┘
```

## Results

The figures below come from one whole run of `signoff run signoff/pll.toml` on the repository as committed (made with `.ci/run` in a clean clone), except where the run column names a design-time `signoff sim` run. Every analog figure is from the schematic: no block is drawn yet, so nothing is from an extracted layout. Corners are tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C) and ff_cold (ff, 1.89 V, -40 °C).

| Row | Limit | tt | ss_hot | ff_cold | Source | Run |
|---|---|---|---|---|---|---|
| lock_typical, lock error after a 100 ps step | at most 30 ps | not run in CI | | | schematic, all blocks as transistors, logic Verilated | loop |
| lock_corners | at most 30 ps | as above | not run | not run | schematic | loop |
| reference_spur | at most -35 dBc | not run in CI | not run | not run | schematic | loop |
| analog_power at 1000 MHz | at most 22 mW | not run in CI | | | schematic | loop |
| band_low, lowest band at code 0 | at most 600 MHz | 366.8 MHz | 341.8 MHz | 426.7 MHz | schematic (the row asks for the extracted ring) | tuning |
| band_high, highest band at code 255 | at least 1000 MHz | 1333.4 MHz | 1193.8 MHz | 1641.8 MHz | schematic (as above) | tuning |
| band_overlap | at least 10% | 84.7% | 80.0% | 88.9% | schematic (as above) | tuning |
| logic_reset, unknown outputs after reset | 0 | 0 | | | Icarus | reset |
| bias_startup (the project's own) | at most 1 us | 0.19 us | 0.28 us | 0.11 us | schematic | bias |
| dac_dnl (the project's own) | at most 0.5 LSB | 0.03 LSB | 0.33 LSB | 0.08 LSB | schematic | dac, design-time `signoff sim` |
| div_ratio (the project's own) | 0 wrong ratios | 0 | 0 | 0 | schematic | div |
| bpd_offset (the project's own) | at most 5 ps | 0.17 ps | 1.44 ps | 0.27 ps | schematic | bpd |

The all-transistor loop (`make loop`) takes longer than a CI run may last: two runs at tt made here had not finished after 95 minutes. CI therefore does not run it, and its four rows stand in `signoff/pending`. The loop bench finds the band and the exact fractional code for 1000 MHz from open-loop runs of its own netlist (band 27, code 139.10 at tt), presets the integral path to it, and applies the step with the Verilated logic acting through d_cosim.

The rows of the event-driven model (bandwidth, gain estimate and settling, one-tap bias, freeze, cold start, jitter, agreement with the transistors), the duty cycle on the drawn ring, the logic bench and the flow's slack and routing are not built yet and stand in `signoff/pending`. Until the model exists, the estimator is tested in a discrete-time loop in C++ around the Verilated `gain_lms` (`make test-estimator`, model figures, nominal parameters): the eight-tap g reads 1.026, 1.029 and 1.031 G with the RC poles at 0.7, 1 and 1.3 of nominal and 2 ps reference jitter, and a one-tap build reads 0 (its tap settles at -0.15 G). Its settling and drift cases miss and are listed.

The datasheet (`doc/datasheet.md`) has the blocks' own figures, and `doc/design_review.rst` the review of the plan.

![Tuning curves at tt](doc/tuning_tt.png)

The tuning curves come from the tuning bench at tt in the same run (schematic); each band's line joins its two measured ends, codes 0 and 255. The lock transient plot waits for a finished all-transistor loop run.

## Using it

Two commands set up a fresh machine and run everything. The first runs the main job, the closed loop on transistors at the typical corner, and prints its figures; on this machine it takes well over an hour and a half. The second builds everything from source and runs the project's tests.

```
make loop
make test
```

Both install the Debian packages they need (`tools/setup.sh`). The EDA tools (ngspice, Verilator, Icarus Verilog, Yosys) and the SKY130 kit under `$PDK_ROOT` come with the machine.

The project needs `signoff`, the sign-off command installed on the machine. `make signoff` runs `signoff run signoff/pll.toml`, which simulates every bench at the typical, slow-hot and fast-cold corners and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items, `signoff/pending`, which CI prints. CI (`.ci/run`) runs the tests and the whole sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one hand-written SPICE subcircuit a block, and pll_analog, which joins them |
| benches/ | ngspice decks for the block benches and the closed-loop bench (benches/loop) |
| rtl/ | SystemVerilog of the loop logic and the d_cosim wrapper |
| model/ | the discrete-time loop in C++ that tests the estimator |
| tests/ | the project's own tests, cases it wrote (tests/cases) and planted faults (tests/faults) |
| tools/ | the loop's measurement code, plot scripts and set-up |
| signoff/ | the sign-off configuration, the specification's limits and the open items |
| doc/ | datasheet, design review, design notes and plots |

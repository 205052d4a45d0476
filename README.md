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

The whole of CI on this release (commit d548b53, clean clone) was stopped before its end, so the table takes each figure from the run it names: "CI" for the benches that finished in that run, otherwise a design run (`signoff sim`, one bench at one corner) on the same circuits. Figures of the earlier release, with the schematic VCO, are in the notes and in git's history.

| Row | Limit | tt | ss_hot | ff_cold | Crossings (ss -40 °C, ff 125 °C, 1.71 V) | Source | Run |
|---|---|---|---|---|---|---|---|
| band_low | at most 600 MHz | 346.9 | 249.0 | 506.1 | 243.2 (ss) | extracted pll_vco | CI (tt, ss_hot); design runs (ff_cold from its log, ss crossing) |
| band_high | at least 1000 MHz | 1374.5 | 1077.2 | over 1240 | 1076.1 (ss) | extracted pll_vco | as above; ff_cold band 31 at code 0 |
| band_overlap | at least 10% | 66.8% | 63.0% | | 70.9% (ss) | extracted pll_vco | as above |
| vco_band_cover (signoff/vco.toml) | at least 5% | 24.9% | 13.7% | 12.8% | | extracted pll_vco alone | signoff run signoff/vco.toml (SIGNOFF PASS) |
| jitter, 10 kHz to 25 MHz at 800 MHz | at most 15 ps | 19.1 ps (estimate) | | | | model, schematic VCO | design run of bench model |
| model rows (bandwidth, g, settling, one tap, freeze, cold start, drift) | | see `signoff/pending` | | | | model | CI at tt without device noise; design runs |
| lock_typical, lock_corners: lock error after a 100 ps step | at most 30 ps | 18.9 ps | 269.4 ps | 14.1 ps | | settling run: bias, DAC, filter, detector as transistors, ring and divider fitted to the extracted pll_vco | CI |
| reference_spur | at most -35 dBc | -62.3 dBc | -63.1 dBc | -66.5 dBc | | ten cycles on transistors, extracted pll_vco | CI |
| analog_power at 1000 MHz | at most 22 mW | 13.7 mW | | | | as above | CI |
| loop_count, loop_sign | 0 | 0, 0 | 0, 0 | 0, 0 | | as above | CI |
| model_agreement | at most 20% | 69.8% | 273.7% | 77.1% | | model against the settling run | CI |
| bias_startup | at most 1 us | 0.30 us | 0.39 us | 0.26 us | 0.39, 0.32 us | schematic | CI (corners); design runs (crossings) |
| dac_dnl | at most 0.5 LSB | 0.012 LSB | 0.081 LSB | 0.006 LSB | 0.012, 0.008 LSB | schematic | CI (tt); design runs |
| dac_carry | at most 0.5 LSB | 0.10 LSB | 0.07 LSB | 0.08 LSB | 0.17, 0.10 LSB | schematic | CI (tt); design runs |
| div_ratio | 0 | 0 | 0 | 0 | 0, 0 | schematic | CI (corners); design runs (crossings) |
| bpd_offset | at most 5 ps | | | | 0.02, 2.56 ps | schematic | design runs |
| logic_bench, failed checks | 0 | 9 | | | | logic around the model | CI |
| logic_reset | 0 | 0 | | | | Icarus, pll_ctrl | CI |

What misses, and why, is in `signoff/pending`, which CI prints. The tuning path's noise is about five times lower than in the first cut, so the model's loop now holds lock and calibrates at tt, but the jitter estimate is still above 15 ps and the model's bandwidth measurement cannot see 1 to 2 ps of reference jitter under the loop's own noise. The DAC no longer loses charge at its major carries, and the ring's frequency at a fixed code is flat over temperature. The flow, the duty-cycle bench and the bring-up code are not built yet. No limit has been eased.

### Layout of pll_vco

![pll_vco as drawn](doc/layout_vco.png)

One row of devices under a channel of metal3 tracks, with the bank's MIM capacitors above it (1703 by 121 um, `layout/pll_vco.tcl`). DRC and LVS are clean, and `signoff/vco.toml` judges the drawn cell alone.

### Lock transient at tt

![Lock transient at tt](doc/lock_transient_tt.png)

The settling run at tt from the same run: bias, DAC, filter and detector as transistors, the ring and divider as a stand-in fitted at the corner, the logic Verilated. The 100 ps step is taken up at about 4 ps a cycle, the error crosses zero 28 cycles later, and the loop then holds its bang-bang limit cycle within 17 ps.

### Tuning curves at tt

![Tuning curves at tt](doc/tuning_tt.png)

Each band's line joins its two measured ends, codes 0 and 255 (tuning bench at tt on the extracted pll_vco, `signoff sim signoff/pll.toml tuning --corner tt --at temp=27 --at vdd=1.8`).

### Phase noise at tt

![Phase noise at tt by source](doc/phase_noise_tt.png)

Phase noise by source at 800 MHz, from the model with generators sized by .noise and the ring's impulse sensitivity function (an estimate, not a measurement). With the tuning path's present noise the loop slews, so the total is not the sum of the sources, and the bias and V-to-I mirrors lead every source.

## Using it

Two commands set up a fresh machine and run everything. The first runs the main job, the two-run loop and the model at the typical corner, and prints the table of results. With the drawn VCO it takes over an hour on two cores, since both benches simulate the extracted ring. The second builds everything from source and runs the project's tests.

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

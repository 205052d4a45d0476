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

Every analog figure is from the schematic: no block is drawn yet, so nothing is from an extracted layout. Corners are tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C) and ff_cold (ff, 1.89 V, -40 °C). The figures come from one whole run of `signoff run signoff/pll.toml` in a clean clone (`.ci/run`, commit f9fb433, 57 minutes on 8 cores). Model figures come from the event-driven loop model on the block parameters that the same run measured at that corner. At tt the model includes the device noise of the ring and of the tuning path, estimated from .noise and the ring's impulse sensitivity function; at ss_hot and ff_cold the noise bench is not run, so the model there has reference jitter, the detector's noise and the modulator only.

| Row | Limit | tt | ss_hot | ff_cold | Source | Run |
|---|---|---|---|---|---|---|
| lock_typical, lock_corners: lock error after a 100 ps step | at most 30 ps | 16.6 ps | slips | 22.2 ps | schematic (bias, DAC, filter, detector), ring and divider fitted at the corner, logic Verilated | loop, settling run |
| reference_spur | at most -35 dBc | -64.4 dBc | -42.5 dBc | -56.8 dBc | schematic, all blocks | loop, ten cycles |
| analog_power at 1000 MHz | at most 22 mW | 8.03 mW | | | schematic, all blocks | loop, ten cycles |
| loop_count (the project's own): cycles without N ring edges | 0 | 0 | 1 | 0 | schematic, all blocks | loop, ten cycles |
| loop_sign (the project's own): corrections of the wrong sign | 0 | 0 | 1 | 0 | schematic, all blocks | loop, ten cycles |
| model_agreement | at most 20% | 17.8% | 10996% | 30.6% | model against the settling run | loop |
| bandwidth_ref1ps | 1.6 to 2.4 MHz | 0 | 1.98 MHz | 1.57 MHz | model | model |
| bandwidth_ref2ps | 1.6 to 2.4 MHz | 0 | 2.00 MHz | 1.44 MHz | model | model |
| gain_estimate | at most 10% | 2171% | 10.6% | 25.7% | model | model |
| gain_settling | at most 400 us | never | never | never | model | model |
| single_tap_bias | at most 0.8 | 21.2 | 0.44 | 0.35 | model | model |
| freeze_return | at most 10% | 100% | 0.9% | 8.7% | model | model |
| cold_start, worst of N = 12, 16, 20 | at most 20 us | 66 us | 15.0 us | 12.5 us | model | model |
| jitter, 10 kHz to 25 MHz at 800 MHz | at most 15 ps | 1258 ps (estimate) | | | model, noise from .noise and the ring's ISF | model |
| band_low, lowest band at code 0 | at most 600 MHz | 366.8 MHz | 341.8 MHz | 426.7 MHz | schematic (the row asks for the extracted ring) | tuning |
| band_high, highest band at code 255 | at least 1000 MHz | 1333.4 MHz | 1193.8 MHz | 1641.8 MHz | schematic (as above) | tuning |
| band_overlap | at least 10% | 84.7% | 80.0% | 88.9% | schematic (as above) | tuning |
| logic_bench, failed checks | 0 | 9 | | | logic around the model, each corner's block parameters | logic |
| logic_reset, unknown outputs after reset | 0 | 0 | | | Icarus, pll_ctrl | reset |
| bias_startup (the project's own) | at most 1 us | 0.19 us | 0.28 us | 0.11 us | schematic | bias |
| dac_dnl (the project's own) | at most 0.5 LSB | 0.03 LSB | 0.33 LSB | 0.08 LSB | schematic | dac |
| div_ratio (the project's own) | 0 wrong ratios | 0 | 0 | 0 | schematic | div |
| bpd_offset (the project's own) | at most 5 ps | 0.17 ps | 1.44 ps | 0.27 ps | schematic | bpd |

What misses, and why, is in `signoff/pending`, which CI prints. In short, two analog weaknesses found in the design review of the first closed loop set most of the misses, and both are repaired in the next piece of work. The bias and V-to-I mirrors put so much flicker noise on the ring's current (-75.5 dBc/Hz at 1 MHz at 800 MHz) that at tt the integral path cannot follow the ring's frequency, so the model's loop slews and every model row at tt misses. The DAC loses charge at its major carry, and at ss_hot the lock code for 1000 MHz sits on the 127/128 carry, so the settling run slips there. Without device noise (ss_hot and ff_cold) the estimator reads g 11 to 26% above G, because the detector's input is then mostly the modulator's own dither. The flow, the drawn VCO, the duty-cycle bench and the bring-up code are not built yet. No limit has been eased.

### Lock transient at tt

![Lock transient at tt](doc/lock_transient_tt.png)

The settling run at tt from the same run: bias, DAC, filter and detector as transistors, the ring and divider as a stand-in fitted at the corner, the logic Verilated. The 100 ps step is taken up at about 4 ps a cycle, the error crosses zero 28 cycles later, and the loop then holds its bang-bang limit cycle within 17 ps.

### Tuning curves at tt

![Tuning curves at tt](doc/tuning_tt.png)

Each band's line joins its two measured ends, codes 0 and 255 (tuning bench, schematic).

### Phase noise at tt

![Phase noise at tt by source](doc/phase_noise_tt.png)

Phase noise by source at 800 MHz, from the model with generators sized by .noise and the ring's impulse sensitivity function (an estimate, not a measurement). With the tuning path's present noise the loop slews, so the total is not the sum of the sources, and the bias and V-to-I mirrors lead every source.

## Using it

Two commands set up a fresh machine and run everything. The first runs the main job, the two-run loop and the model at the typical corner, and prints the table of results in about 30 minutes. The second builds everything from source and runs the project's tests.

```
make loop
make test
```

Both install the Debian packages they need (`tools/setup.sh`). The EDA tools (ngspice, Verilator, Icarus Verilog, Yosys) and the SKY130 kit under `$PDK_ROOT` come with the machine.

The whole transistor loop (every block as transistors for about 130 reference cycles) is `make loop-full`. It takes over two hours at tt on one core, so CI does not run it. Its runs are recorded in `doc/notes/loop-whole-transistor.md`.

The project needs `signoff`, the sign-off command installed on the machine. `make signoff` runs `signoff run signoff/pll.toml`, which simulates every bench at the typical, slow-hot and fast-cold corners and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items, `signoff/pending`, which CI prints. CI (`.ci/run`) runs the tests and the whole sign-off.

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

# The event-driven loop model

The model (`build/model/pll_model`, made by `make model`) runs the Verilated logic against a model of the analog blocks built from one corner's blocks file. It advances from edge to edge instead of in time steps, so a million reference cycles of pll_ctrl take about 1.2 s on one core without device noise and 2.3 s with it (g++ -O2).

## Blocks

Each block is one short file in `model/`.

| File | Block |
|---|---|
| blocks.cpp | reads the blocks file and fails on a missing key, an unparsed line or a table of the wrong length |
| dac.h | vctrl at the filter's input as dac_zero_v plus the steps of the set bits |
| rc_filter.h | the two real poles with unity DC gain, integrated exactly over any hold |
| ring.cpp | frequency from band and vctrl on the measured grid; an unmeasured band from the two nearest measured bands with the period linear in the switched capacitance; the second supply's tables blended in by the supply's fraction |
| divider.h | one output edge every N ring edges, later by div_delay_ps; a swallowed edge every M cycles as a test condition |
| detector.h | divider edge against the reference edge with the offset and white input noise |
| reference.h | rising edges at k T with white jitter and an optional later step, and the sine tones of the bandwidth stimulus |
| noise.h | seeded frequency noise, white plus flicker from first-order sections two a decade |
| logic_core.cpp, logic_control.cpp | Verilated pll_core (step command) and pll_ctrl with eight taps or one |
| pll.cpp | the event loop and the test conditions |
| measure.cpp | Welch spectra, the lock-in on the bandwidth tones and its -3 dB point, settling, density at zero, integrated jitter, worst of |
| experiment.cpp, rows.cpp, step.cpp, main.cpp | the row experiments and the command line |

## Events

A reference cycle has three kinds of event. On the rising edge the logic is clocked with the decision retimed at the last falling edge. On the falling edge the detector decides on the divider edge nearest the rising edge (divider later is positive, less the offset, plus its noise), the decision goes to the logic's early input, the logic sees its falling clock and the DAC takes the code. Every divider edge clocks the logic's div_clk. Between events the filter's state is advanced exactly for the held DAC input, and the ring's phase is its frequency at the interval's first vctrl plus the slope times the filter's exact area, so a divider edge inside an interval is found by a few Newton steps. Device noise changes the ring's frequency once a reference cycle, scaled from noise_fosc_mhz to the ring's frequency. The ring starts bias_startup_us after bias_en rises.

## Rows

`pll_model rows --blocks FILE [--seeds 8] [--jitter] [--plots DIR] [--quantizer STEP]` prints each row as `name = value`. Every run goes through pll_ctrl's own reset, sequencer, band search and lock flag. The estimator's enable bit is written 2000 cycles after lock, and the step field is the control register's reset value unless `--quantizer` gives another, which the quantizer-step comparison uses.

Every row prints a figure in every run, whatever the lock flag does. A window is measured as stated even when the flag drops inside it, and beside each row's figures the model prints the lock losses and relocks of that row's runs from reset on (`bw_lock_losses`, `bw_relocks`, and the same for `cold_start`, `g_settle`, `onetap`, `freeze` and `jitter`) with the window cycles spent without the flag (`..._unlocked_cycles`). A loss is a fall of the flag and a relock a rise after a loss. Where the loop's behaviour leaves a figure undefined, the row prints a stated value that fails its limit and a comment line saying why:

| Case | Printed figure |
|---|---|
| no lock flag within 2000 us of reset | lock_us is the limit, 2000 us; the run goes on from there |
| g never stays within 10% of G in a settling run | g_settle_us is the run's length, 1200 us from enable |
| transfer at the lowest bins not near +1 (the loop did not track) | bandwidth 0 MHz |
| transfer never 3 dB down | bandwidth 25 MHz, the top bin |
| no bandwidth before the freeze | freeze_return_pct and freeze_drift_pct 100 |

A crash, an unreadable or incomplete blocks file, a record that cannot be measured (too short, not finite) and a one-tap build whose tap is misplaced in a control run that held lock still exit non-zero.

| Row | Run |
|---|---|
| lock_us | reset release to lock flag at every N from 12 to 20, worst of 40 start phases of the ring against the reference and of the seeds; each run is held 25.6 us past its lock to count early losses |
| bw_1ps_mhz, bw_2ps_mhz | N = 16, 1 ms after enable, then 2^18 cycles: -3 dB of the cross-spectrum of the reference's jitter and the divider's phase |
| g_error_pct | mean g of those windows against G = nkt_ps_n16 times 2p(0), worst of the two |
| g_settle_us | enable to g staying within 10% of the run's own G over 1.2 ms, worst of the seeds, from g preset 1.0 (and 0.6 and 1.5 G beside it) |
| onetap_ratio | the one-tap build's unclamped tap over G; the control run has no RC filter |
| freeze_drift_pct, freeze_return_pct | calibrated, frozen, supply ramped from the higher to the lower supply over 2 ms, then freeze cleared and measured 400 us later |
| jitter_ps | 2^20 cycles at N = 16 with 2 ps reference jitter, 10 kHz to 25 MHz, with each source's share from its cross-spectrum with the output |

The jitter row is an estimate from simulated sensitivities and device noise (the noise keys of the blocks file), never a measured jitter.

## Step command

`pll_model step` runs pll_core with the presets and no noise, as in the transistor settling run: the filter settled at the preset's integer code, a divider edge on reference edge 0, reset released on the falling edge of cycle 2 and the reference later by step-ps from cycle K on. It writes `cycle,phase_error_ps` and prints lock_error_ps over the last 40 cycles. pll_core is Verilated with its default reset values, so other beta, alpha or g presets are refused.

## Library

`build/model/libpll_model.a` with `model/*.h` is the library for the logic bench; `model/pll.h` describes the Pll class in its first lines.

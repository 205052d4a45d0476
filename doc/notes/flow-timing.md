# The logic in the stock flow

The logic (pll_ctrl with its blocks, TAPS = 8, LAG = 1) goes through the kit's OpenROAD flow scripts
for sky130hd from `flow/config.mk`, with the constraints in `flow/pll_ctrl.sdc`. The script
`benches/flow/flow.py` runs the flow up to the routed and filled layout in a run folder, then
`flow/report.tcl` extracts the parasitics with OpenRCX and times the routed logic at both corners.
The script prints the worst setup and hold slack over the two corners, the detailed router's
violations, and the slack of the two half-cycle paths by name. `make flow` runs the same script
outside sign-off into `build/flow/`.

Every stage of the flow times and repairs two corners, and the final figures come from the same two:

| Corner | Liberty | Stands for |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | ss_hot, at a lower supply than the specification's 1.71 V |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | ff_cold, at a higher supply than the specification's 1.89 V |

One extraction serves both corners, since the platform has a single set of OpenRCX rules.

## Clocks

| Clock | Port | Period | Use |
|---|---|---|---|
| clk | clk | 20 ns | the reference, every register but the divider count |
| div_clk | div_clk | 8 ns | the divider output at 125 MHz, the Gray counter in freq_count only |

Both get 0.2 ns of setup and 0.05 ns of hold uncertainty, and every cell and net delay is derated by
5% (0.95 early, 1.05 late, clock and data). The clock ports get a 0.2 ns edge and no driving cell.

## The half-cycle paths

The loop's latency of 1.5 reference cycles holds only if two paths fit in half a period:

- early leaves the detector's retiming flop on the falling reference edge, and must pass the loop
  filter's select, the modulator's 28-bit add and the clip into the code register by the next rising
  edge;
- the code leaves its register on the rising edge and must reach the DAC's input register, which
  takes it on the falling edge.

Both are constrained against the falling edge:

| Port | Constraint | Max | Min | Taken from |
|---|---|---|---|---|
| early | set_input_delay -clock_fall | 2.0 ns | 0.25 ns | about twice the clock-to-output of the kit's dfrtn_1 at ss_100C_1v60 (0.91 ns into 20 fF), for the detector's lighter flop, its clock inverters and the wire; the same cell at ff_n40C_1v95 |
| code[7:0] | set_output_delay -clock_fall | 1.0 ns | -0.2 ns | the setup of the kit's dfxtp_1 at ss_100C_1v60 (0.38 ns) with room for the wire; a hold above what the same cell needs |

The detector and the DAC sit on the same reference net as the logic's clk pin, so their edges come
at that pin. The port delays therefore count from the edge at the pin, not from the mean arrival at
the registers. The logic's clock tree (about 2 ns at the slow corner) is a gain for early and a loss
for the code, and both show in the printed slack.

The script prints `early_setup_slack_ns` and `code_setup_slack_ns` (worst of both corners) with each
corner's own value, and the full paths are in `reports/sky130hd/pll_ctrl/base/flow_paths.txt` of the
run folder. Without the falling-edge delay on early the analysis would give that path a whole period.

## Other ports

| Ports | Edge | Max | Min |
|---|---|---|---|
| rst_n | falling (released on a falling edge, like early) | 2.0 ns | 0.25 ns |
| bus_en, bus_we, bus_addr, bus_wdata | rising | 5.0 ns | 0.25 ns |
| bus_rdata, band, n_div, bias_en, lock, loss_of_lock | rising | 5.0 ns | 0 ns |

Inputs are driven by a sky130_fd_sc_hd__buf_2 and outputs load 10 fF.

## The divider crossing

freq_count keeps a Gray count in the divider's domain and samples it with two falling-edge flops of
clk. One bit changes for each divider edge, so the constraint bounds the skew of the bits rather than
their timing against clk: every path from div_clk to clk has a maximum delay of one divider period
(8 ns) with clock latency left out, and no hold check. The other way, the reset releases the divider
count with no relation to div_clk, which the logic does not mind because it reads only differences of
the count, so those paths are false.

## Run time

In the run of 21 December on one core with the platform's layer adjustment, synthesis to global routing
took 12 minutes, and after global routing and its repair the worst setup slack at the slow corner read
+0.058 ns on the global router's parasitics, with no hold violation at either corner. The detailed router
then left 12,427 violations after its first pass (about 35 minutes), 6,261 after its second (about 73
minutes) and 5,632 after its third, where the run was stopped. The global router had used met1 and met2 to
40 and 47% and met3 to 6%.

With half of met1 and 35% of met2 taken from the global router (`flow/fastroute.tcl`), met3 and met4
carried 18 and 24%, and the detailed router's passes left 7,916, 2,811, 2,486, 210 and 0 violations, and
412, 69, 65 and 0 in the reroute after antenna repair. That run (`make flow`'s script, started 12:08 UTC
beside other simulations) finished in 8097 s, 2 hours of it in detailed routing, and printed:

| Figure | Worst of both corners | slow | fast |
|---|---|---|---|
| setup slack | +1.660 ns | +1.660 ns | +5.962 ns |
| hold slack | +0.108 ns | +0.415 ns | +0.108 ns |
| early, setup | +1.660 ns | +1.660 ns | +5.962 ns |
| early, hold | +9.724 ns | +9.724 ns | +9.919 ns |
| code, setup | +4.067 ns | +4.067 ns | +7.097 ns |
| code, hold | +10.92 ns | +12.87 ns | +10.92 ns |
| route violations | 0 | | |

The worst setup path is the half-cycle path of early, from the falling edge through the loop filter and
the modulator into the code register, with 1.66 ns to spare at the slow corner. The routed logic has
32,389 cells and 189,800 um^2 of cell area. A flow of over two hours cannot be a bench of the sign-off
within CI's limit of 120 minutes, so the script is `make flow` only and the three rows of the logic's
flow stand in signoff/pending with these figures.

## The flow in CI

With the narrower estimator the flow became bench flow of the sign-off. The bench passes NUM_CORES from the cores the run may use, because the flow's own default asks nproc, and nproc follows OMP_NUM_THREADS, which the sign-off's runner sets to 1: the first CI run with the bench routed on one thread and was stopped. At 30% utilisation and 0.50 density, on the shaped estimator, the CI run on commit c5d3f6a routed the logic on 8 cores in 844 s, and the one on commit 87b0020 in 863 s: 37,021 cells, worst setup slack +1.910 ns (the early path +2.494 ns, the code's path +4.014 ns, both at the slow corner), hold slack +0.111 ns, and no violation. The three flow rows are met in CI and no longer stand in signoff/pending.

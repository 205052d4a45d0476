# The loop bench's two runs

The whole transistor loop takes over two hours at tt, so the loop bench judges the loop at every corner
with the specification's two runs instead, and compares the model with the first of them. The whole
loop stays available as `make loop-full` (LOOP_RUN=full). This note describes the stand-in that the
settling run uses and the failures met while building the bench.

## Block runs

Everything the two runs need is measured on the corner's own netlist before they start.

| Step | Runs | What it gives |
|---|---|---|
| band search | bands 16 and 31 at code 128, then single neighbours | the band nearest 1000 MHz at code 128 |
| preset | one code 16 away, then two adjacent codes (20 ring periods from 16 ns) | the exact fractional code, N*KT |
| ring fit | the pair and one code 3 to 10 codes either side of the lock code | f(vctrl), a cubic through four points |
| delays | the lower code's run | divider delay, reference driver delay, div_out rise time |
| V-to-I load | AC run of bias and VCO at the lock voltage | the capacitance the stand-in puts on vctrl |
| DAC, filter, detector | one operating point of ten DAC copies, a 16-code step, a bisection | the model's DAC, pole and offset keys |

The open-loop runs keep the reference running as in the loop. With the reference held low the ring
read 1e-4 slower at the same code (0.07 code at tt), because the DAC's clock couples into vctrl.

## The stand-in

The ring and divider are replaced by one subcircuit, `pll_ring_standin` in
`benches/loop/ring_standin.spice`. It keeps the excess time of the divided clock against an ideal
clock at f0/N on a capacitor, charged at f(vctrl)/f0 - 1, so 1 V is 1 ns of phase. A node holding the
phase itself would climb to hundreds of volts over the run, where reltol alone allows tenths of a
cycle of error, while the excess time stays within a few hundred ps near lock. The divided clock is a
smooth comparator on sin(2 pi (f0/N)(t - delay + excess)), with a tanh edge set to the measured
div_out rise time and 100 ohm into div_out, so no time step has to follow the 1 GHz ring. The delay
parameter places the first divider edge on the first reference edge at the detector's pins. The
stand-in also keeps the ring's two bias diodes, so the bias sinks see their usual load, and a
capacitor equal to the V-to-I's measured input capacitance (72 fF at tt, 68 fF at ss_hot), since the
filter's second pole counts on it.

Checks of the stand-in, both at tt:

- Alone, with vctrl ramped over 4 us, the excess-time node agrees with the exact integral within
  5e-7 ps at a 10 ps maximum step, 5e-6 ps at 100 ps and 5e-4 ps at 1 ns, so its frequency does not
  depend on the time step.
- Alone, the rendered edge does. With only a small capacitor on div_out, a 100 ps maximum step put
  edges up to 26 ps off. In the settling deck the detector's transistors hold the step down around
  each divider edge: over the first 12 cycles, runs at 20 ps and 200 ps maximum step placed every
  divider edge within 0.01 ps of each other and gave the same phase errors within 0.03 ps. The
  settling run uses 200 ps.

## Settling run and its window

The settling run is preset to the exact code, with the DAC register and filter started at the code's
integer part. Reset is released on the falling edge of cycle 2, as in the model, the reference steps
100 ps later at cycle 15, and the run holds 40 cycles after a settle window of 60 cycles. The window
comes from reading the runs cycle by cycle (phase_error.csv: cycle, reference edge, error, code).

| Corner | Zero crossing after the step | Overshoot | Within the final limit cycle from | lock_error_ps |
|---|---|---|---|---|
| tt | cycle 28 | 24 ps at cycle 34 | cycle 39 | 16.6 |
| ff_cold | cycle 29 | 26 ps at cycle 34 | cycle 35 | 22.2 |
| ss_hot | never (the loop slips from the start, see below) | | | 10000 |

The slew after the step is about 3 ps a cycle at tt: the proportional step of 0.12 code is 2.8 ps a
cycle at N*KT = 23.6 ps a code, and the integral path adds to it until the error crosses zero. A window
of 60 cycles leaves 21 cycles of margin at tt and 25 at ff_cold. Before the step the error drifts while
reset holds the integer code (2 ps a cycle at tt, 11 ps at ff_cold, where N*KT is 30.9 ps), so at
ff_cold it is still 17 ps when the step comes. `make plots` turns the tt table into
doc/lock_transient_tt.png.

## Ten cycles on transistors

The second run is the whole netlist as `make loop-full` runs it. A probe, which is the same deck with the
reference held low after its first falling edge, gives the first divider edge after 16 ns, and the
reference's first rising edge is placed so that it reaches the detector's pin with that edge. Reset is
released before the first edge, which loads the preset, so the logic acts from the second. The bench
counts ring edges in each of the ten reference cycles, with the cycle boundaries moved by one offset to
lie midway between ring edges, and checks two signs:

- the code after every edge is the one the loop filter and modulator give for the detector's decision
  (a bit-true copy in tools/pllmeas.py, which also gives the code of the other decision);
- every divided period that the codes, through the filter's measured poles and N*KT, should move by at
  least 3 ps (and a quarter of the largest such move) moves in that direction.

spur_dbc and analog_power_mw come from the last eight cycles of this run.

## Results

One run of `signoff sim signoff/pll.toml loop --corner C -j 1` at each corner, schematic, on this
machine with other jobs running. lock_error_ps and model_error_pct come from the settling run, the
others from the ten cycles on transistors.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock_error_ps | 16.6 | 10000 (slips) | 22.2 |
| count_errors | 0 | 1 | 0 |
| sign_errors | 0 | 1 (a period) | 0 |
| spur_dbc | -64.4 | -42.5 | -56.8 |
| analog_power_mw | 8.03 | 7.56 | 8.89 |
| model_error_pct | 17.8 | 10996 | 30.6 |
| block, settling, ten-cycle minutes | 8.4, 3.2, 12.8 | 8.2, 4.3, 10.2 | 17.3, 3.3, 16.8 |
| bench_minutes | 24.4 | 22.8 | 37.4 |

Every corner misses the 15 minutes the plan gives the bench. The ten cycles on transistors alone take
10 to 17 minutes: the closed loop costs about 3.4 s a simulated ns at tt against 1.3 to 1.7 s for the
same netlist open-loop, because every reference edge brings sub-ps steps in the kit buffers, the
detector and the DAC register. ff_cold needs about twice the Newton iterations of tt.

At ss_hot the count and sign errors and the slipping settling run have one cause, the DAC's carry
(below). model_error_pct at ff_cold is set by the two bang-bang limit cycles, which settle to the same
size (about 20 ps either side) but not in step: during the recovery the two trajectories stay within
15 ps of each other, and in the hold they differ by up to 30 ps. The bench now judges the step's
response alone and reads the limit cycles as figures of their own (note "Model agreement over the
step's response").

In the ten-cycle run at tt and ff_cold the detector decides early in every cycle and the error drifts
3.5 ps (tt) and 8 ps (ff_cold) a cycle: the ring runs about 2e-4 faster in the closed-loop deck than
the open-loop runs measured at the same code. The cause was not found.

## Failures met

| What failed | Cause | Fix |
|---|---|---|
| a comb of 10 ps breakpoints around each reference edge, meant to pin the divider edge, made the settling run slower | after a breakpoint ngspice cuts the step to a tenth of the distance to the next one, so the comb forced 1 ps steps | dropped; the detector's transistors already hold the step down (see above) |
| the settling run started 23 ps off | the reference PWL crosses vdd/2 half its 50 ps edge after the corner | the half edge is added where edges are placed |
| bpd_offset_ps read -0.000 | .meas printed the two edge times to six digits, 10 fs apart at 25 ns | the difference is taken inside ngspice |
| the fit's code-128 point was 1.5 MHz off | the band search's runs are short (5 periods after 8 ns) | band-search runs are left out of the fit |
| the bench took 26 minutes at tt | block runs of 25 ns settling and 60 periods, and the settling run at a 20 ps step | shorter band-search runs, 20 periods for the pair, a 200 ps step |
| the ten-cycle run started 421 ps off lock at tt | the open-loop run at the start code served as the probe, but the ring in the loop's deck started 318 ps earlier than in the open-loop deck | the probe is the loop's own deck with the reference held low, and the run fails if its ring edges before the first reference edge differ in number from the probe's |
| the model's trajectory at tt differed from the settling run by 47% of the step, most of it before the step | the ring grid in the blocks file was the vctrl read in the open-loop runs, 0.1 mV under the DAC's static level at the same code, so the model ran 0.1 MHz fast while reset held the integer code | the grid is the DAC's static level at each fitted code, so the model's code-to-frequency map goes through the measured points (22.6% in a check on the same run) |
| the settling run at ss_hot slipped cycles from the start | the lock code is 127.4, so the modulator toggles across the DAC's major carry, and vctrl sat 6 to 9 mV (5 to 7 codes) below its open-loop level at the same codes, which is the charge loss at a major carry of the design review's DAC finding. A check deck (bias, DAC and filter at ss_hot) confirms it: toggling 127 and 128 every cycle averages 9.8 mV (about 7 codes) under the mean of the two static levels, toggling 128 and 129 sits on it. The integral path moves 0.004 codes a cycle and cannot follow | none in the bench, since the loss is the DAC's; the bench reports the slipping loop as half a period of error rather than failing to measure |

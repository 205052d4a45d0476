# Closing the loop, one block at a time

The loop was first closed with every analog block replaced by a behavioural stand-in (`benches/loop/behavioural.spice`) and the Verilated logic acting through d_cosim. Each transistor block was then swapped in, and the loop bench was run at tt after each swap (`signoff sim signoff/pll.toml loop --corner tt`, with the remaining blocks named in `--behavioural`). This note keeps what each step broke and how it was fixed. Figures are from the schematic.

## All behavioural

The first run drifted away by 25 ps a cycle. The kit inverters between the logic and the DAC invert every code bit, so the loop saw 255 - code and its feedback had the wrong sign. The code inputs now go through kit buffers (`sky130_fd_sc_hd__buf_2`, two inverters each), in the open-loop runs as well.

The second run locked (lock_error_ps = 26, settle_cycles = 65), but the error stood still for 25 cycles after the step. Two things were behind it. The d_osc stand-in's frequency depends on the time step by about 2e-4, so the open-loop runs and the loop disagreed on the lock code by 0.15 codes. The larger part was the logic: beta/g and alpha/g read zero until gain_lms delivers its first 1/g, about 50 cycles after reset, and the step came only 10 cycles after reset. The bench now releases reset 48 cycles before the step.

## Bias and output buffer

With pll_bias and pll_obuf as transistors the loop locked with lock_error_ps = 15.5 and settle_cycles = 96. Nothing broke. The analog power rose to 1.46 mW, which is the buffer and the bias alone.

## Detector

With pll_bpd as transistors as well, the loop locked with lock_error_ps = 17.9 and settle_cycles = 94. Nothing broke, but the bench took 30 minutes, most of it in eleven open-loop runs that each settled the filter from its operating point. The open-loop stage now settles the filter once, at code 128, and starts every later run from the control voltage it measured (an initial condition on the filter's three nodes), since the band does not move that voltage.

# Closing the loop, one block at a time

The loop was first closed with every analog block replaced by a behavioural stand-in (`benches/loop/behavioural.spice`) and the Verilated logic acting through d_cosim. Each transistor block was then swapped in, and the loop bench was run at tt after each swap (`signoff sim signoff/pll.toml loop --corner tt`, with the remaining blocks named in `--behavioural`). This note keeps what each step broke and how it was fixed. Figures are from the schematic.

## All behavioural

The first run drifted away by 25 ps a cycle. The kit inverters between the logic and the DAC invert every code bit, so the loop saw 255 - code and its feedback had the wrong sign. The code inputs now go through kit buffers (`sky130_fd_sc_hd__buf_2`, two inverters each), in the open-loop runs as well.

The second run locked (lock_error_ps = 26, settle_cycles = 65), but the error stood still for 25 cycles after the step. Two things were behind it. The d_osc stand-in's frequency depends on the time step by about 2e-4, so the open-loop runs and the loop disagreed on the lock code by 0.15 codes. The larger part was the logic: beta/g and alpha/g read zero until gain_lms delivers its first 1/g, about 50 cycles after reset, and the step came only 10 cycles after reset. The bench now releases reset 48 cycles before the step.

## Bias and output buffer

With pll_bias and pll_obuf as transistors the loop locked with lock_error_ps = 15.5 and settle_cycles = 96. Nothing broke. The analog power rose to 1.46 mW, which is the buffer and the bias alone.

## Detector

With pll_bpd as transistors as well, the loop locked with lock_error_ps = 17.9 and settle_cycles = 94. Nothing broke, although the error rang to about 200 ps either side in the 40 cycles after the step and had stood about 70 ps off zero before it, which the d_osc stand-in's frequency error explains only in part. The cause was not found. The bench took 30 minutes, most of it in eleven open-loop runs that each settled the filter from its operating point. The open-loop stage now settles the filter once, at code 128, and starts every later run from the control voltage it measured (an initial condition on the filter's three nodes), since the band does not move that voltage.

## Divider, DAC, filter and VCO

A run with the divider swapped in alone showed that the behavioural ring's band order was the reverse of pll_vco's (band 31 is the fastest there), which stopped the band search. The stand-in now follows pll_vco. The run was not repeated. The divider, DAC, filter and VCO then went in together, because a transistor loop run takes about an hour and a half on this machine.

The first all-transistor run found band 28 at 1020.7 MHz but read nearly the same frequency at code 112, and so asked for code -249. Its open-loop runs started the filter from an initial condition, while the DAC's input register came out of the operating point holding an arbitrary code, so the filter spent the whole run relaxing. The register's slave nodes now start holding the code (and the reference starts high, so the slave stays closed until the first falling edge loads the same code), which makes the operating point the settled state.

The whole transistor loop costs about 3.5 ms of device evaluation a Newton iteration and about 400 iterations a nanosecond, so 145 reference cycles take well over an hour. Three changes keep it near one: the open-loop band search runs three decks at a time and predicts the band from the periods of bands 0, 16 and 31; g is preset to 1.0, which is also the value 1/g holds from reset, so the loop has its gain 17 cycles after reset and the step can come at cycle 25; and the other two corners do not run the whole transistor loop. Even so, two runs at tt had not finished after 95 minutes, so CI does not run the loop at all: the bench runs it only when LOOP_RUN=full is set, which `make loop-full` does (until the two-run bench, `make loop` did).

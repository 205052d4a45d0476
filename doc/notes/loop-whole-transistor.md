# The whole transistor loop at tt

`make loop-full` runs every block as transistors with the logic acting through d_cosim: 25 reference cycles before a 100 ps reference step, then 70 cycles to settle and 40 to hold, at 1000 MHz (N = 20). It takes over two hours on one core, so CI does not run it. Each run is recorded here, failures too.

| Run | Logic | Band, preset | Time | lock_error_ps (cycles 69 to 108) | spur_dbc | analog_power_mw |
|---|---|---|---|---|---|---|
| 1 | first loop, before the W1 repair | 27, 139.10 | 157 min | 63.3 | -68.3 | 8.04 |
| 2 | W1 repaired (1/g and the loop filter's steps right from reset) | 27, 139.10 | 152 min | 108.5 | -66.1 | 8.03 |

Both miss the specification's 30 ps. The spur and the power are met in both.

## Run 1

Before the step the phase drifted about -4.5 ps a cycle. After the step it stayed near -320 ps for 28 cycles, slewed up at 33 to 53 ps a cycle, overshot to +142 ps and rang at 140 ps for exactly 32 cycles, then closed at 2 to 3 ps a cycle. The logic's start-up was at fault: the loop filter's steps read zero for 17 cycles after reset, then 16 times too large for 32 cycles, because the serial divider's first 1/g came from g = 0. The fix (taps, divisor, 1/g and the filter's products come out of reset holding the values of g preset, beta and alpha) is checked on the first 100 cycles after reset by the Icarus benches and the logic bench.

## Run 2

Run on the repaired logic (commit 8208446), `LOOP_RUN=full signoff sim signoff/pll.toml loop --corner tt -j 1`, schematic. Read cycle by cycle, the ringing is gone, and what remains is a bang-bang loop slewing against a frequency offset:

- From the first cycle the phase drifts about -3.5 ps a cycle, from -94 ps at cycle -25 to -149 ps at the step. The ring in the closed-loop deck runs about 2e-4 faster than in the open-loop runs that chose the preset (about 0.15 code). The ten-cycle transistor runs of the loop bench show the same drift at tt and ff_cold; its cause is not found yet.
- The proportional step moves the phase about 2.9 ps a cycle (0.124 code times N·KT of 23.6 ps), less than the drift, so the loop cannot stop it on the proportional path. The integral path must first walk the 0.15 code at 0.0037 code a cycle, which takes about 40 cycles.
- The step takes the error to -251 ps at cycle 0. It stays near -255 ps for 25 cycles while the integral walks, then closes at 4 to 8 ps a cycle, crosses zero at cycle 88 and sits at +22 to +35 ps from cycle 92 to 108.

So the loop locks, but the 70-cycle settle window was shorter than the slew from a preset 0.15 code off the deck's own lock point, and the hold window (cycles 69 to 108) still holds the recovery. Two changes would make the next run judge the hold alone: a preset taken from the closed-loop deck's own lock point (or 40 more cycles before the step, so that the integral has walked to it), and a settle window from what this run shows (about 95 cycles after the step). Neither has been run; each costs about 20 more minutes at tt. The two-run bench in CI does not see this offset, because its stand-in ring is fitted to the same open-loop runs as the preset.

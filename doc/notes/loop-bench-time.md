# Run time of the loop bench

The loop bench (benches/loop/loop.py) spends its time in three places: the open-loop runs of the whole
netlist that choose the band, find the exact preset and fit the stand-in, the settling run, and the ten
reference cycles on transistors with their probe. The ten cycles cost the most, and two effects of the
simulator made them and the preset pair dearer than they need be.

## Where the time goes

The minutes below are from `signoff sim signoff/pll.toml loop --corner tt -j 1` on this machine, with
eight or nine other ngspice jobs running beside it on eight cores, so each is well above what the same
run takes on an idle machine.

| Step | Runs | tt before | tt after |
|---|---|---|---|
| band search | four open-loop runs of 17 to 24 ns | 2.0 to 2.7 | 2.7 |
| preset and ring fit | slope run, preset pair (again if the first guess misses), second side run | 6 to 11 | 5.9 |
| V-to-I load, DAC levels, filter poles, detector offset | small decks | 0.9 | 0.8 |
| logic build | vlnggen | 0.3 | 0.3 |
| settling run | 2.3 us with the stand-in ring, logic through d_cosim | 3.2 to 4.7 | 4.7 |
| probe and ten cycles | the whole netlist, 38 ns and then about 230 ns | 12.8 to 18 | 8.1 |

"Before" is the bench as it was at the first closed loop (its runs then, and the steps of the run
below done the old way), "after" one run of the bench as it is now on a copy of the circuits of 20:16
in this round (22.5 minutes in all).

## Simulator effects

### Pair runs ran twice

Every open-loop run that wrote a wave file (the preset pair) had `.meas` lines in the netlist beside a
`.control` section. In batch mode ngspice ran the transient once for the control section and a second
time for the `.meas` lines, so each pair run cost twice its length (two "Initial Transient Solution"
blocks in its log). The measures now sit in the control section and every run is simulated once.

### XSPICE sets trtol to 1

With any XSPICE instance in a deck, ngspice lowers the truncation-error tolerance trtol from 7 to 1 for
the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in the log). `.option trtol` does not
undo it; the control-language variable `set xtrtol=N` does. The adc_bridge alone is enough.

We measured it on the short run's probe deck at tt (reference held low, 20 ns, code 104):

| Deck | Points a ns | Ring frequency from 14.5 to 20 ns |
|---|---|---|
| no XSPICE, 20 ps step limit (trtol 7) | 52 | 999.77 MHz |
| with the logic (trtol 1) | 86 | 1000.04 MHz |
| no XSPICE, 10 ps step limit | 101 | 1001.06 MHz |
| no XSPICE, 40 ps step limit | 31 | 997.0 MHz, 0.3% from period to period |

So the ring's frequency in ngspice depends on the time step by about 1e-3 for each halving of the step
near 20 ps, and a deck with the logic runs the ring 2.7e-4 faster than the open-loop runs that set the
preset at the same code. That is the 2e-4 that the ten-cycle run has drifted by since it was built (the
detector decides early in every cycle from the fifth on) and the offset that the whole transistor loop
slewed through. A 40 ps step limit is not usable.

The ten-cycle run and its probe now set `xtrtol=7`. On the netlist of one tt run (band 28, preset
104.26), the same ten-cycle deck gave:

| Figure | trtol 1 (as before) | xtrtol 7 |
|---|---|---|
| time points | 21,309 | 11,780 |
| phase error, cycles 0 to 9 (ps) | -0.3, 0.7, 1.8, 2.3, -3.9, -12.2, -22.9, -24.5, -26.1, -30.6 | 2.9, 9.1, 14.0, 19.5, 17.7, 8.0, 1.0, 0.2, 3.1, 0.2 |
| count_errors, sign_errors | 0, 0 | 0, 0 |
| spur_dbc | -63.0 | -68.5 |
| analog_power_mw | 11.686 | 11.694 |

At trtol 1 the detector decided early in every cycle from the fifth on and the error ran off at 3 to 4
ps a cycle, so the run was not in lock as the bench means it to be. At xtrtol 7 the loop holds its
limit cycle. Its first cycles start 2.9 ps off only because that check reused the trtol-1 probe; the
bench's own probe now runs at xtrtol 7 as well. The spur moves with the code pattern of the limit
cycle, so its two values are not a measure of its noise; both are 28 dB or more under the limit.

## What changed

| Change | Effect on the figures | Time saved at tt |
|---|---|---|
| pair runs simulated once | none (the same transient) | one pair run, 1.2 to 2 minutes; twice that after a missed guess |
| a missed preset guess reuses the measured code next to the new estimate | preset from a pair one code lower, same exact code within 0.04 code | one pair run when the guess misses |
| DAC levels, filter poles and detector offset from the model bench's block functions | DAC levels identical; poles from the filter's AC response with the V-to-I in place, 7.41 and 13.87 MHz against 7.15 and 14.60 MHz from the 16-code step with a lumped capacitor; detector offset 0.14 against 0.04 ps; model_error_pct 23.12% against 23.13% on the same settling run | none (the model bench's versions are no faster) |
| `.save` of the written nets only | none | none measurable at 20 ns; less memory over 230 ns |
| the probe stops at its first divider edge after 16 ns | none (the same deck up to that edge) | about 12 ns of the whole netlist |
| `set xtrtol=7` in the ten-cycle run and its probe | see the table above | about 45% of the ten-cycle run's time points |

The band search keeps its runs of 8 ns and five periods. With 6 ns and three periods every band read
about 0.3% lower again, and at tt on the circuits of this round, where bands 27 and 28 sat 2.4% below
and 2.8% above the target, the shorter runs picked band 28 instead of 27.

The settling run keeps trtol at 1. With `set xtrtol=7` it took 16,356 points instead of 21,736, but the
divider edge that the stand-in renders came out 18 ps late in the cycle after the step, and from there
the bang-bang decisions went their own way: lock_error_ps read 30.4 against 16.7 on the same netlist.

## Results

Before and after on the same circuits: a copy of the blocks as they stood at 20:16 in this round, tt,
schematic. The open-loop runs and the settling run are the same simulations in both (the same decks
but for `.save` and where the measures sit), so band, preset, fit and lock_error_ps are the same by
construction and were run once. The ten-cycle run was run both ways. model_error_pct is given for the
model binary the bench ran and, in brackets, for one fixed build with the old and new filter poles.

| Figure | before | after |
|---|---|---|
| band, preset code | 27, 149.27 | 27, 149.27 |
| lock_error_ps (settling run) | 14.585 | 14.585 |
| model_error_pct | (21.82) | 23.06 (21.83) |
| count_errors, sign_errors | 0, 0 | 0, 0 |
| spur_dbc | -63.26 | -61.87 |
| analog_power_mw | 12.083 | 12.086 |
| phase error at cycles 0, 4, 9 (ps) | -0.1, -0.8, -27.6 | -2.0, 14.7, 9.3 |
| probe and ten cycles (minutes) | 1.8 and 14.0 | 0.8 and 7.3 |

The bench as it is now at the three corners, on the same copy of the circuits, three runs side by side
with five or six other jobs on the machine:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, preset code | 27, 149.27 | 30, 127.53 | 22, 130.91 |
| lock_error_ps | 14.585 | 7680 (slips) | 20.033 |
| count_errors, sign_errors | 0, 0 | 1, 1 | 0, 0 |
| spur_dbc | -61.87 | -50.73 | -63.89 |
| analog_power_mw | 12.086 | 11.038 | 13.412 |
| model_error_pct | 23.06 | 7736 | 25.70 |
| block, settling, ten-cycle minutes | 9.8, 4.7, 8.1 | 8.2, 5.2, 6.2 | 16.1, 3.5, 13.8 |
| bench minutes | 22.5 | 19.6 | 33.4 |

At ss_hot the preset lands on the DAC's major carry (127.5), and the settling run slips as it did at
the first closed loop. No corner meets the 15 minutes of the plan on this loaded machine. At ff_cold
the open-loop runs cost twice what they cost at tt, and its slope run at code 144 fell 13 codes from
the preset, too far to serve as a fit point, so two side runs were needed.

The bench did not run on the blocks as they stood from 21:07 on (the VCO of 21:07 with the bias of 21:02
or 21:52): at tt band 12 read faster than band 13 and band 31 ran at 3.1 GHz, and the run at band 11 or
12 gave too few edges to measure; at ss_hot band 16 gave no edge after 8 ns; at ff_cold the pair run at
band 2, code 124, gave too few edges. Each run stopped with the failed measure, as it should.

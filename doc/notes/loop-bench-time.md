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

## Band search on the ring alone (2026-12-21)

With pll_vco drawn and its extraction merged, the bench took 25.2 minutes at tt on one core, a quarter
of it in the band search. The search only has to rank bands, and the first pair guess only has to land
near the exact code, so both now run bias and VCO alone (`blocks.ring_path`) with vctrl held by a
source at the DAC's static level for the code. The ring starts from p1 held 50 mV under its
metastable level and is counted over six periods after six, all bands at one code in one ngspice
session. The DAC levels are measured first, since the search needs them. The whole netlist still
gives every figure that the loop uses: the preset pair, the fit's side points and the divider delay.

The ring alone reads a little fast, since the DAC's clock holds vctrl about 0.1 mV under its static
level in the whole netlist. Its slope is good, so we use it only for the slope and a rough code, and
place the first pair from a whole-netlist run 6 codes below the rough code. That run is one of the
fit's two side points, which the bench ran anyway, so the count of whole-netlist runs is four (side,
pair, side) against eight at tt before (four band runs, slope run, pair, side).

Frequencies at tt on the same netlist (whole netlist as the old band search and pair ran it):

| Band, code | ring alone (MHz) | whole netlist (MHz) |
|---|---|---|
| 31, 128 | 1233.69 | 1233.67 (8 ns settle) |
| 26, 128 | 1010.98 | 1011.05 (8 ns settle) |
| 25, 128 | 965.10 | 965.05 (8 ns settle) |
| 16, 128 | 675.97 | 711.23 (8 ns settle) |
| 26, 118 | 1000.09 | 999.873 (pair run) |
| 26, 119 | 1001.20 | 1001.014 (pair run) |

Band 16 is only used to predict the band, and at ss_hot the two agree (509.75 and 510.06 MHz). The
ring alone at codes 118 and 119 puts the exact code at 117.92 against 118.11, which is why it does not
place the pair by itself.

### Figures before and after

The settling and ten-cycle decks depend only on the band, the pair and the fit's codes. At tt and
ff_cold the new search picks the same band, pair and side codes as the old one, so those decks are the
same and every figure is the same. At ss_hot the preset is past band 31's code 128, the old bench's
slope run at code 144 was too far to be a side point, and the two benches took their lower side point
at codes 151 (old) and 150 (new). The settling run and the model were run again with the old fit to
show what that moves.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| band, preset code | 26, 118.1113 | 26, 118.1113 | 31, 156.8282 | 31, 156.8282 | 17, 137.9764 | 17, 137.9764 |
| fit codes | 112, 118, 119, 124 | 112, 118, 119, 124 | 151, 156, 157, 163 | 150, 156, 157, 163 | 132, 137, 138, 144 | 132, 137, 138, 144 |
| lock_error_ps | 17.369 | 17.369 | 267.555 | 267.524 | 20.642 | 20.642 |
| count_errors, sign_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| spur_dbc | -68.77 | -68.77 | -62.97 | -62.97 | -60.73 | -60.73 |
| analog_power_mw | 13.691 | 13.691 | 10.825 | 10.825 | 17.927 | 17.927 |
| model_error_pct | 52.45 | 52.45 | 271.75 | 271.71 | 65.20 | 65.20 |

Before at tt is the bench's run of 02:21 UTC on 2026-12-21, and after is `signoff sim
signoff/pll.toml loop --corner tt -j 1` with these changes. At ss_hot and ff_cold "before" is the old
band search, pair and fit, run on the same corner's netlist, with the settling run and the model
repeated where the fit differed. The ten-cycle run does not depend on the fit, so its figures hold
for both. Every figure is from the schematic blocks with the extracted pll_vco.

### Minutes by part

All on one core, with a load average of 7 to 8 on the eight-core machine, so a part moves by about
10% from run to run (the settling run took 5.8 and 5.1 minutes on the same deck at tt).

| Part | tt before | tt after | ss_hot after | ff_cold after |
|---|---|---|---|---|
| band search | 4.0 | 0.5 | 0.3 | 0.5 |
| ring-alone slope | | 0.1 | 0.1 | 0.1 |
| whole-netlist side and pair runs | 4.8 | 4.5 | 4.9 | 6.5 |
| DAC, V-to-I load, filter, detector | 1.1 | 0.9 | 0.8 | 2.2 |
| logic build | 0.3 | 0.3 | 0.4 | 0.4 |
| settling run | 5.8 | 5.1 | 6.2 | 5.8 |
| probe | 1.1 | 0.8 | 0.7 | 1.0 |
| ten-cycle run | 8.2 | 8.5 | 7.8 | 7.7 |
| bench | 25.2 | 20.7 | 21.1 | 24.2 |

The old band search, pair and fit took 7.7 minutes at ss_hot (2.2 for the search) against 5.3 now,
and 18.6 minutes at ff_cold (6.1 for the search) against 7.2 now. At ff_cold the old search read band
17 at code 128 as 1008.12 MHz on the whole netlist after 8 ns, where the ring alone reads 987.57 MHz
and the pair puts it near 988 MHz. Its slope run and first pair (codes 124 and 125) then missed by 13
codes and the pair was run again. Band 16 at tt above is the same effect. A short whole-netlist run
from a self-started ring is a poorer reading than the kicked ring alone.

### Tried and not kept

- Longest step of the settling run. At 500 ps and 1 ns (200 ps now) the run took 16,007 and 13,920
  points instead of 21,860 but still took 5.0 and 4.7 minutes, against 5.1 and 5.8 for the 200 ps
  deck, and at 1 ns a divider edge came out 49 ps from where the 200 ps run put it (1.0 ps at 500 ps),
  with the same codes.
- A 25 ps step in the ten-cycle run and its probe. It took 7.3 minutes instead of about 9, counts and
  signs held (0, 0), spur -58.8 dBc and power 13.68 mW, but the ring ran about 8e-4 slower than in the
  20 ps open-loop runs that set the preset, so the phase error grew 15 to 20 ps a cycle (-2.5 to 153.6
  ps over the ten cycles) and the run was not in lock. The pair would have to move to 25 ps as well,
  where the ring's own frequency is a worse figure.
- Folding the probe into the ten-cycle run. ngspice can alter the reference's PWL in a stopped run
  (`alter @vref[pwl] = vector` after `delete all`), but the first reference edge lies about 95 ps
  before the divider edge that places it, which the run has already passed.
- Shorter pair runs. The exact code still moves by about 0.006 code a nanosecond of settle at 16 ns
  (118.136 from a 10 ns window, 118.111 from 16 ns), so a shorter settle would shift the preset.

### What the settling run's length needs

The step comes at cycle 15, and reset is released at cycle 2.5. At tt the loop holds code 118 until
cycle 13, so a shorter start would put the step on a different error (-9 ps at cycle 15) and change
the trajectory that the model is compared with. The error first stays inside its lock error 57
cycles after the step, against 60 settle cycles, and the limit cycle in the hold is about 20
cycles long, so 40 hold cycles see it about twice. None of the three can be cut without moving
lock_error_ps or model_error_pct.

## Runs side by side

Most of the bench's runs need only part of what comes before them, so the bench now starts each run
as soon as its inputs are known and keeps up to LOOP_WORKERS simulations going at once, each with one
ngspice thread. signoff gives a command bench no worker count of its own (it sets the corner's values,
SIGNOFF_DIR, SIGNOFF_NETLIST and SIGNOFF_HEADER), so LOOP_WORKERS defaults to the machine's core count
capped at 2. Every simulation and build prints a line as it starts and as it ends, with its minutes,
and the bench ends with bench_minutes and bench_cpu_minutes (its own and its children's CPU time).

| Run | Needs | Runs beside |
|---|---|---|
| filter poles, detector offset, model build | the corner | DAC levels, band search, preset pair |
| preset pair | the band | the other code of the pair |
| probe and ten cycles | band, preset, logic, reference driver delay | fit side run, V-to-I load, settling run |
| model | the block file | settling start and settling run |

The runs share one run folder, since every deck, log and wave file already has a name of its own.
The pair of the preset runs its two codes together as well.

Minutes of the bench at tt, from `signoff sim signoff/pll.toml loop --corner tt -j 1`. The two runs had
other helpers' jobs beside them (a load average of 2 to 5 before, 6 to 7 after), so the split
between the parts moves by 10 to 20% from run to run.

| Part | before (one at a time) | after (two at once) |
|---|---|---|
| block runs to the block file | 2.95 | 1.75 |
| settling run | 2.37 | 1.77, beside the ten cycles |
| probe and ten cycles | 3.32 | 0.28 and 2.40, from the preset on |
| model | 0.20 | under 0.01, beside the settling run |
| bench, wall | 8.84 | 4.11 |
| bench, CPU | 8.62 | 6.87 |

At ff_cold the bench took 11.07 minutes (11.06 CPU) before and 5.28 minutes (8.67 CPU) after. The
before figures of CPU come from sampling the bench process's own and reaped children's time, the
after figures from bench_cpu_minutes. The after runs include the few seconds of the settling run's
start (see the note on model agreement over the step's response). The critical path is now the
block runs up to the preset, then the longer of the ten cycles and the rest of the block runs with
the settling run.

## In CI on the resized filter

In the CI run on commit 87b0020 bench loop took 9.5, 10.0 and 9.1 minutes wall at tt, ss_hot and ff_cold (8.6, 9.0 and 9.9 CPU minutes as it prints them), beside every other bench on 8 cores. That is within the plan's 15 minutes a corner.

# The ten cycles' count and sign checks

The ten reference cycles on transistors judged loop_count and loop_sign with checks that could not fail
for the slips they were meant to catch (findings K1 and K2 of the design review, "Review of the drawn VCO
and the model's rows"). The count was of ring
edges between reference edges, and the bench's preset fixes the ring's frequency, so a divider at N - 1
still gave 20 ring edges a reference cycle. The sign check compared the code with the decision and the
divided period with the code, but never the decision with the phase error, so a detector of the wrong
sign, which the logic follows faithfully, gave no error.

## The checks now

| Figure | What it counts | Row |
|---|---|---|
| count_errors | divided periods (divider edge to divider edge) whose ring-edge count is not N, for the periods that start within half a reference period of edges 0 to 9 | loop_count, 0 |
| sign_errors | the sum of the three below | loop_sign, 0 |
| decision_sign_errors | edges 0 to 9 where the detector's decision is not the sign of the measured error (divider edge against reference edge) and the error is over 5 ps; an edge with no divider edge within half a period counts as wrong | |
| code_sign_errors | codes that are not the ones the decisions lead to, bit-true | |
| period_sign_errors | divided periods that change against the filtered code | |
| short_phase_error_ps | largest phase error over reference edges 0 to 10, a missing divider edge counting as 10 ns | loop_phase, 30 ps |

The decision is read just before the next reference edge, because the detector's retiming slave passes it on
the falling edge after its own edge. A divided period that the run ends in is left out while it holds 20
ring edges or fewer and counted once it holds more, so a divider that stops still fails. loop_phase takes
the lock error's 30 ps, since the run starts in lock. bench loop also prints divided_periods, and writes
short_cycles.csv (error, ring edges, decision and code each cycle) and short_divided.csv beside the wave.

`LOOP_RUN=short signoff sim signoff/pll.toml loop --corner tt -j 1` runs the ten cycles alone: the lock
point, the logic, the filter's poles, the probe and the ten cycles, with the same figures. It took 3.7 to
4.7 CPU minutes at tt.

## The slips

`make loop-slips` (tests/loop_slips.py) copies the project, applies a patch from tests/cases/loop_slips and
runs the ten cycles alone at tt. Its four runs took 16.6 CPU minutes, and the two slips of findings K1 and
K2 (N - 1 and the inverted detector) 8.4 of them, over the 5 that CI can take, so the target stays outside
CI. Its run on commit 9d041e1 (design run, extracted pll_vco, the other blocks schematic):

| Copy | count_errors | sign_errors | short_phase_error_ps | The checks before |
|---|---|---|---|---|
| unpatched | 0 | 0 | 23.11 | 0, 0 |
| the closed-loop decks' divider programmed with 19 | 10 (19 edges each) | 0 | 9972.82 | 20 ring edges every reference cycle |
| the divider's n0 program inverter tied to vdd (N = 21) | 9 (21 edges each) | 0 | 10000 (no divider edge within 10 ns of edge 10) | 20 ring edges every reference cycle |
| the detector's output inverter driven from sc | 0 | 9 (all decision errors) | 22.45 | code_sign_errors 0, period_sign_errors 0 |

With the detector inverted the phase error stays under 30 ps for the ten cycles, turning up again from
9.2 ps at cycle 7 to 16.3 ps at edge 10, so only the decision check catches it there.

## The ten cycles at tt

The unpatched copy of the run above (extracted pll_vco, band 27, preset 126.5621, spur -61.34 dBc, 16.776 mW)
gave the same cycles as the CI run on commit c63fb21 and as the whole bench at tt on commit 79d38f4 (design
run, every loop row met, lock_error_ps 18.114, model_error_pct 5.49):

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| phase error (ps) | -2.27 | 10.42 | 21.15 | 23.11 | 15.27 | 12.91 | 9.47 | -0.11 | -3.34 | -13.45 |
| decision | early | late | late | late | late | late | late | early | early | early |
| code | 126 | 127 | 127 | 126 | 127 | 127 | 126 | 128 | 125 | 127 |
| ring edges in the divided period | 20 | 20 | 20 | 20 | 20 | 20 | 20 | 20 | 20 | 20 |

The DAC holds the preset's integer part 126 until the logic acts, so the first two divided periods are 12.7
and 10.7 ps long and the divider falls behind. The late decisions raise the modulator's mean code, the
periods turn short from cycle 3 (by 2 to 10 ps), and the error comes back through zero at cycle 7, after
which the decisions turn early. This is the bang-bang limit cycle, about 18 ps either side, with a period
longer than the ten cycles. Each decision agrees with the sign of its error, including the small ones at
cycles 0, 7 and 8.

The new checks were also run on the ten-cycle wave files of the CI run on commit c63fb21 at ss_hot and
ff_cold: count_errors 0 and sign_errors 0 at both, and short_phase_error_ps 23.73 and 20.97. At ss_hot the
decisions at -0.19 and -1.64 ps (cycles 5 and 6) read late, which is inside the 5 ps that the check leaves
to the detector's offset and the reference driver.

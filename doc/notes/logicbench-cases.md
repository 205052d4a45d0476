# Logic bench cases

The logic bench runs pll_ctrl, Verilated with eight taps, inside the event-driven loop model and drives it as bring-up software would: through the register bus and the lock and loss-of-lock flags. Each corner's DAC, filter, ring, divider, detector and noise come from that corner's blocks file, `tests/cases/blocks_<corner>.txt`. The bench uses every such file that exists and stops with an error when `blocks_tt.txt` is missing. Every case runs at tt, and the cases that depend on the corner's blocks (cold start, drift, converged flag, freeze step) run at every corner.

```
make logic-bench
```

builds `build/logicbench/logic_bench` against the model's library and runs it. It prints one `PASS name: detail` or `FAIL name: detail` line a check, then `failures = N` and `N passed, N failed`. It exits 0 when it ran to the end, whatever the tally, and 1 when it could not run (a missing or garbled blocks file, a model error). A figure that a case cannot measure (too few detector samples near zero for G, say) fails that case with the reason, and the run goes on. A case that fails stays in as a listed miss below.

## Conditions

Every case starts its own loop from reset with seed 1 (the freeze step with seeds 1 to 16), 2 ps rms of white reference jitter and the device noise of the blocks file (none when the file has no noise keys). Reset is released on the third falling reference edge, and times are counted from there. All waits are limits in reference cycles (one cycle is 20 ns).

A case that needs a locked loop first waits up to 1 ms for the lock flag. The specification's 20 us is judged only in the cold-start case, so that a slow lock still lets the other cases test their own function.

G is the model's own view of the loop gain, N*KT*Kbpd, as the model's rows define it: N*KT is the model ring's slope where it runs, averaged over the window, and Kbpd is twice the density at zero of the detector's input, counted in a window of 0.2 of its rms. G windows are 500 us long (300 us in the freeze step).

The proportional step, 1/g, the failed flag, the taps and the sequencer state are read through the Verilated root by the bench's own wrapper of pll_ctrl (`tests/logic/probed_logic.cpp`), because the model's logic interface does not carry them. Everything else goes through the bus or the flag pins.

## Cases

| Case | Check names | What is done | Pass when |
|---|---|---|---|
| 1 cold start | `cold_start_n12`, `_n16`, `_n20` | reset released, N written, lock flag awaited, then 25.6 us more | lock flag within 20 us, N error clear, N reads back, band not 0 or 31, code not 0 or 255, no unlocked cycle, no loss of lock and no count error in the 25.6 us (a count error shows as the model's nearest divider edge jumping by more than half a reference period from one cycle to the next); the worst phase error is printed |
| 2 first step (W1) | `first_step` | the loop filter's geared step (beta + alpha)/g and 1/g read every cycle of the first 100 after reset | the step equals (beta + alpha) times 2^24/g preset, to the bit, in all 100 cycles, and 1/g equals 2^24/g preset; the detail counts cycles at 0 and at 8 times or more |
| 3 failed calibration (E4) | `failed_calibration_flag`, `_hold`, `_recover` | after lock, 400 ps rms of reference jitter flattens Kbpd until G falls under g's lower rail (0.0625); then the jitter goes back to 2 ps and the estimator enable is cleared and set | failed within 2 ms; then g reads g preset, 1/g is its reciprocal, and 500 us pass with the lock flag held and no loss; after the new enable failed is clear, converged sets within 3 ms and 500 us more pass locked |
| 4 slip (R1) | `slip_1_in_64_slow`, `_fast` | after 25.6 us of lock the ring frequency is offset by -1/64 and by +1/64 | loss of lock flagged within 12.8 us |
| 5 frozen relock (R3, E4) | `relock_frozen_search`, `relock_frozen_taps` | 1 ms of training at N = 16, freeze, write N = 20 | band search runs (state 2 seen), lock returns within 20 us and holds 25.6 us; taps, g and 1/g equal the frozen values in every cycle of the relock |
| 6 beat (finding 9) | `beat_3pct_slow`, `_fast` | the ring is cut off from the DAC (N*KT scaled to 0 about code 128), the band held at N = 16's by manual band, and the ring offset to 3% under or over 800 MHz, from reset for 100 us | the lock flag never asserts, and the sequencer did reach tracking |
| 7 drift (finding 5) | `drift_16_codes` | 1 ms of training, G at rest over 500 us, then the lock code ramps 16 codes over 600 us | no unlocked cycle, no loss of lock, and abs(g/G - 1) at most 0.1 in every cycle of the ramp |
| 8 illegal N | `illegal_n_11`, `_21`, `_0`, `_31` | each value written in turn after lock | N error set, N reads 16, the divider stays at 16, 256 cycles pass locked, and writing 1 clears the N error |
| 9 loss and recovery | `loss_and_recovery` | after lock the ring frequency steps up 5% | lock drops, returns by itself within 20 us (a relock runs the same band search, gears and lock detection as a cold start), loss of lock reads set, and writing 1 clears it with lock still set |
| 10 converged flag (E2) | `converged_flag_from_0.6`, `_from_1.5` | estimator held off through lock, G measured on g preset 1.0, g preset written as 0.6 or 1.5 times that G, estimator enabled for 2.5 ms | converged is never set in a cycle where abs(g/G - 1) > 0.1, with G over the last 500 us, and converged does set within the 2.5 ms |
| 11 freeze step (P4) | `freeze_step_10pct` | for seeds 1 to 16, with 10 ps of reference jitter: 1.4 ms of training (past the final step size), G over 300 us, freeze, N*KT scaled by 0.9, G over 300 us, unfreeze | averaged over the seeds, G moved by at least 5%, and g's mean from 100 to 200 us after unfreeze moved from its frozen value by more than half of G's move; no unlocked cycle |

Case 6 cuts the ring off from the DAC because a loop that can still tune simply follows a 3% offset with its gears and locks correctly. A beat held at the DAC's rail instead starts 14 to 19% away from the target in the provisional tt tables, since the DAC spans far more than 3%, and the loop never gets near the rail in 100 us.

Case 11 runs with 10 ps of reference jitter. With 2 ps the detector's input is mostly the loop's own dither, which scales with KT, so G hardly follows N*KT: in the provisional blocks file without device noise a 10% step in N*KT moved G by +1% to +2%. At 10 ps it moves G by 8.8 to 9.8% on average. g's move is taken against its own frozen value rather than against the old G, so that the estimator's standing bias against G (see the note "Loop model: g against G at a coarse quantizer step") does not decide which G g is nearer.

## Time of the freeze-step check

We judge g on its mean from 100 to 200 us after unfreeze. Clearing freeze restarts the step-size ladder at 2^-6 for 8192 cycles (164 us), where the tap sum's slowest mode is about sixteen times faster than at the final 2^-10 (about 2 ms there), so a working restart covers most of the step within 200 us, while an estimator left at 2^-10 covers about a tenth of it.

g wanders at the first step sizes by 10 to 20%, as much as the step it has to learn, so one run decides nothing: in single runs at 6 ps the product's share ranged from -0.30 to 1.67 over eight seeds. The case therefore averages g's move and G's move over 16 seeds and compares the two averages.

The window comes from design-time runs of the same procedure (10 ps, seeds 1 to 16) against the product and against a patched copy of gain_lms whose restart leaves out the freeze edge (built in build/logicbench/norestart, never part of the product). The figures are g's average move as a share of G's:

| g mean window after unfreeze | product: tt without noise keys, ss_hot, provisional tt | copy without restart, same three |
|---|---|---|
| 100 to 200 us | 0.75, 0.73, 0.67 | 0.01, 0.14, 0.10 |
| 200 to 400 us | 0.68, 1.07, 0.88 | 0.11, 0.17, 0.14 |
| 300 to 600 us | 0.58, 1.18, 0.83 | 0.18, 0.22, 0.10 |

"tt without noise keys" is the tt blocks file of the run below with its noise lines removed, "provisional tt" the hand-written file the model was developed on, also without device noise. The first window separates the two designs best and costs least. The copy without restart fails the case in every one of these runs, and the product passes in every one, by a margin of 0.17 to 0.25 over the limit of one half.

## Measurement code

The bench's own measurements are checked first, in the same run, each with a known answer:

| Check | Input | Expected |
|---|---|---|
| `self_lock_time` | flag low for 700 cycles, then high | 14.00 us |
| `self_lock_time_first` | one high cycle at 300 of 1000 | 6.00 us (the first assertion) |
| `self_lock_time_never` | flag never high | infinite, which a case fails |
| `self_loop_gain` | 200,000 Gaussian samples of 4 ps rms, N*KT 20 ps | G 3.989 within 3% |
| `self_worst_error` | g of 1.12 and 0.95 in both orders, then 0.85 and 1.05 | 0.12 both ways, 0.15 |
| `self_count_errors` | a divided phase running 400 ps a cycle ahead, then behind, for 100 cycles, and one wandering 1.3 ns either side of zero | 2, 2 and 0 |
| `self_flag_outside` | flag and g/G (clear at 1.2, set at 1.15, 1.05, 0.85, 1.0) | 2 cycles, the first at 1 |
| `self_blocks_*` | copies of the tt file with a word in a number, a line without `=`, a DAC table one value short, no `lock_code_n20`, a corner that differs from the name, no file | each refused with its message |
| `self_no_tt` | a folder with only `blocks_ss_hot.txt` | refused |

A garbled blocks file given to the bench itself stops it with the reader's message and exit status 1. A patched copy of pll_core with its reset 1/g at 0xFFFF (the W1 fault, built in build/logicbench/w1bug and never part of the product) fails `first_step`: 16 of the 100 cycles carried a step 16 times too large.

## Results

The run: `make -s logic-bench` on the working tree at 16:32 UTC on 2026-12-20, with the logic as it stood at 16:27 and the blocks files that bench model wrote at 15:51 (tt), 15:59 (ss_hot) and 16:23 (ff_cold). All three are from the schematic, and every figure here is from the model. The quantizer step is the logic's reset value, 1 code. The run took 37 s of wall time on one core, about 25 s of it the compile, and the bench itself 13.9 s of CPU.

| Corner | Checks | Passed | Failed |
|---|---|---|---|
| self-test | 14 | 14 | 0 |
| tt | 22 | 16 | 6 |
| ss_hot | 7 | 5 | 2 |
| ff_cold | 7 | 4 | 3 |
| all | 50 | 39 | 11 (`failures = 11`) |

Cold start passes at every corner: 18.9, 11.2 and 11.2 us at N = 12, 16 and 20 at tt, 12.5, 12.5 and 9.9 us at ss_hot, 11.2, 12.5 and 11.2 us at ff_cold, with no count error in the 25.6 us after lock. At tt the phase wanders by up to 1.2 ns in that time under the file's device noise. The W1 step is right in all 100 cycles (0.1237 codes). The failed flag rises 77 us after the jitter is raised, and the loop then holds lock on g preset with 1/g at 4096. Both 1/64 slips flag loss of lock within 1.3 us, the frozen relock to N = 20 runs band search, locks in 15.1 us and keeps taps, g and 1/g exactly, neither 3% beat ever shows the lock flag, and every illegal N is refused with lock held. The freeze step passes at ss_hot (1.25 of G's move) and ff_cold (0.79).

### Misses

| Check | What was seen | Where the fault lies |
|---|---|---|
| `failed_calibration_recover_tt` | failed cleared on the new enable, but converged did not set within 3 ms; g/G 18.2 afterwards | the tt blocks file: its noise keys (bias and V-to-I mirrors at about 5600 and 8000 Hz^2/Hz white, the design review's finding A1) put the detector's input at nanoseconds, so G is 0.02 to 0.08, at or under g's lower rail of 0.0625, even with the jitter back at 2 ps |
| `drift_16_codes_tt` | lock held through the ramp, but g/G 13.0 throughout, G 0.077 at rest | the same: g stayed on g preset (1.0) because G sits near the rail |
| `converged_flag_from_0.6_tt`, `_from_1.5_tt` | G 0.066 on g preset, so the presets were 0.040 and 0.099; converged never set within 2.5 ms | the same |
| `freeze_step_10pct_tt` | G moved -33% on average, g -1.5%, 0.05 of G's move | the same: g cannot learn a G under its rail, and G measured from nanoseconds of noise moves erratically |
| `loss_and_recovery_tt` | lock dropped 1.2 us after the 5% step and returned 22.7 us later on band 20, against the 20 us we hold a relock to | the logic's relock time, or our limit: a relock runs band search, the gears and lock detection as a cold start does, and cold start meets 20 us. The provisional tt file without noise took 38.1 us |
| `drift_16_codes_ss_hot` | lock held, g/G 0.890 to 1.020 against G 5.75 at rest | the estimator: g dipped 11% under G during the ramp |
| `converged_flag_from_0.6_ss_hot` | converged set at 1638 us (the earliest the flag can rise) with g/G 1.096, then set in 39,782 cycles with g/G over 1.10 | the logic: the flag judges only how still g is (finding E2), and g sits about 10% over the model's G |
| `drift_16_codes_ff_cold` | lock held, g/G 1.061 to 1.224 against G 4.39 at rest | the estimator's standing bias against the model's G (see "Loop model: g against G at a coarse quantizer step", which found 1.10 to 1.22 at 1 code); the ramp itself did not make g run away |
| `converged_flag_from_0.6_ff_cold`, `_from_1.5_ff_cold` | converged set at 1638 us with g/G 1.263 and 1.332, and left set for the remaining 43,078 cycles | the logic: as at ss_hot, with a larger bias |

The first four rows (five checks) come from the tt blocks file's noise and say nothing about the logic. To see the logic at tt itself, we also ran the same bench binary on the tt file with its noise lines removed (a design-time run, not the bench's figure). It gave 32 passed and 4 failed: `relock_frozen_search` (lock 20.2 us after N = 20 was written, with g frozen at 5.61, see the note "Relock left beating after the acquisition gears"), `drift_16_codes` (g/G 0.978 to 1.152) and both converged-flag cases (converged set with g/G 1.115 and 1.112).

In the files without device noise (ss_hot, ff_cold and tt without its noise lines), G depends on g itself: at ss_hot G read 2.2 with the taps on g preset 1.0 and 5.5 to 5.7 once g had converged near 6, because a larger g makes the loop's own steps, and so the detector's spread, smaller. The converged-flag cases therefore judge g against G from their last 500 us, not against the G measured before the estimator ran.

The logic changed while the bench was being built. With the logic of about 16:00 (lock dropped on a large sign sum as well as on the count), the tt file's noise made every lock-dependent case at tt miss, ss_hot's drift lost lock (the sum reached the loss limit while the integral slewed at g = 5.9), and the freeze step missed at ff_cold (0.42 of G's move, against 0.06 for the copy without restart).

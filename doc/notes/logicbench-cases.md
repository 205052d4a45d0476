# Logic bench cases

The logic bench runs pll_ctrl, Verilated with eight taps, inside the event-driven loop model and drives it as bring-up software would: through the register bus and the lock and loss-of-lock flags. Each corner's DAC, filter, ring, divider, detector and noise come from that corner's blocks file, `tests/cases/blocks_<corner>.txt`. The bench uses every such file that exists and stops with an error when `blocks_tt.txt` is missing. Every case runs at tt, the cases that depend on the corner's blocks (cold start, drift, converged flag, freeze step) run at every corner, and the relock with a new N runs at ss_hot alone.

```
make logic-bench
```

builds `build/logicbench/logic_bench` against the model's library and runs it. It prints one `PASS name: detail` or `FAIL name: detail` line a check, then `failures = N` and `N passed, N failed`. It exits 0 when it ran to the end, whatever the tally, and 1 when it could not run (a missing or garbled blocks file, a model error). A figure that a case cannot measure (too few detector samples near zero for G, say) fails that case with the reason, and the run goes on. A case that fails stays in as a listed miss below.

## Conditions

Every case starts its own loop from reset with seed 1 (the freeze step with seeds 1 to 16), 2 ps rms of white reference jitter and the device noise of the blocks file (none when the file has no noise keys). Reset is released on the third falling reference edge, and times are counted from there. All waits are limits in reference cycles (one cycle is 20 ns).

A case that needs a locked loop first waits up to 1 ms for the lock flag. The specification's 20 us is judged only in the cold-start case, so that a slow lock still lets the other cases test their own function.

G is the model's own view of the loop gain, N*KT*Kbpd, as the model's rows define it: N*KT is the model ring's slope where it runs, averaged over the window, and Kbpd is twice the density at zero of the detector's input, counted in a window of 0.2 of its rms. G windows are 500 us long (300 us in the freeze step).

Status bits 9 and 10 are band search's end flags (the last search ended on band 31 still counting slow, or on band 0 still counting fast). The proportional step, 1/g, the failed flag, the taps and the sequencer state are read through the Verilated root by the bench's own wrapper of pll_ctrl (`tests/logic/probed_logic.cpp`), because the model's logic interface does not carry them. Everything else goes through the bus or the flag pins.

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
| 12 lock that never comes (D3) | `lock_never_comes_slow`, `_fast` | the ring scaled so that band 31 runs 15% under 800 MHz at code 255 (slow), or band 0 10% over it at code 0 (fast), N = 16, 200 us from reset | loss of lock at most 258 cycles after the sequencer first reaches tracking, at least six band searches begun, the lock flag never set, band 31 (or 0) in use, and status with loss of lock and the matching end flag alone |
| 13 end flag with lock | `search_end_flag_locked` | the ring scaled so that band 31 runs 5% under 800 MHz at code 128 | lock flag within 20 us on band 31 with the code off the rails, status bit 9 set and bit 10 clear, then 25.6 us locked |
| 14 converged against failed (D3) | `converged_cleared_when_failed` | converged awaited for up to 3 ms, then 400 ps rms of reference jitter drives g to its rail, with status read every cycle until 500 us after failed shows (10 ms at most) | converged shown before the jitter, failed shown, and no status read with both |
| 15 relock with a new N (Q3) | `relock_new_n_16_to_20`, `_20_to_16` | at N = 16, 1.4 ms of training and up to 3 ms more for converged, then N = 20 written, then N = 16 once the first window is over | band search runs, no status read shows converged from the write until 2100 cycles after the lock flag, no unlocked cycle from the lock flag on, and 2.0 MHz times G/g within 1.6 to 2.4 MHz, with G the blocks file's N*KT at the new N times Kbpd over 200 to 400 us after the lock flag, and g its mean over 380 to 400 us |

Case 6 cuts the ring off from the DAC because a loop that can still tune simply follows a 3% offset with its gears and locks correctly. A beat held at the DAC's rail instead starts 14 to 19% away from the target in the provisional tt tables, since the DAC spans far more than 3%, and the loop never gets near the rail in 100 us. Each pass through tracking now ends in a loss of lock after four windows, since the count is never 64, and the case still checks only that lock never shows.

Case 11 runs with 10 ps of reference jitter. With 2 ps the detector's input is mostly the loop's own dither, which scales with KT, so G hardly follows N*KT: in the provisional blocks file without device noise a 10% step in N*KT moved G by +1% to +2%. At 10 ps it moves G by 8.8 to 9.8% on average. g's move is taken against its own frozen value rather than against the old G, so that the estimator's standing bias against G (see the note "Loop model: g against G at a coarse quantizer step") does not decide which G g is nearer.

Case 15 reads the bandwidth as 2.0 MHz times G/g, since a 200 us window is too short for the model's cross-spectrum and the loop's bandwidth goes as G/g about its value at g = G. It also prints the bandwidth that the g kept from the old N would give. At ss_hot G moves with N by less than N*KT does (0.84 at N = 20 against 1.06 at N = 16, a ratio of 0.79 where N*KT gives 0.71), so a kept g lands near the edge of the window, and the case does not by itself show that the ladder restarted. The sequencer's Icarus bench checks the restart.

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

The run: `make -s logic-bench` on commit 9812e7e at 18:56 UTC on 2026-12-21, with the blocks files that bench model wrote at 10:45 (tt), 10:44 (ss_hot) and 11:22 (ff_cold) that day. All three are from the extracted VCO with the other blocks as schematics, and every figure here is from the model. The quantizer step is the logic's reset value, 1 code. The bench took 10.8 s of CPU on one core after its compile.

| Corner | Checks | Passed | Failed |
|---|---|---|---|
| self-test | 14 | 14 | 0 |
| tt | 26 | 21 | 5 |
| ss_hot | 9 | 3 | 6 |
| ff_cold | 7 | 7 | 0 |
| all | 56 | 45 | 11 (`failures = 11`) |

Cold start passes at every corner but ss_hot at N = 20, locking in 12.4 to 13.8 us everywhere with no count error in the 25.6 us after lock. The W1 step is right in all 100 cycles (0.1237 codes). Both 1/64 slips flag loss of lock within 1.3 us, the frozen relock to N = 20 locks in 11.2 us with taps, g and 1/g unchanged, the 5% step relocks in 12.5 us, and every illegal N is refused with lock held.

With the ring out of reach the loss of lock comes 257 cycles into the first tracking on either side, and the sequencer then searches again every 687 cycles (13.7 us), so 15 searches begin in 200 us and status reads 0x232 (slow) or 0x432 (fast). A ring 5% short on band 31 at code 128 locks in 12.4 us at code 174 with status 0x241. In the converged case failed first showed 5.9 ms after the jitter rose, and none of the 317,874 status reads showed it beside converged. The estimator's own flags were never both set in that run either, because g's drift cleared converged before g reached its rail, so the pll_ctrl Icarus bench forces the flags to check the masking.

### Misses

| Check | What was seen | Where the fault lies |
|---|---|---|
| `failed_calibration_recover_tt` | failed cleared on the new enable and converged set after 2294 us, then g/G 1.180 | the estimator's standing bias against the model's G |
| `drift_16_codes_tt` | lock held through the ramp, g/G 1.103 to 1.214 against G 1.393 at rest | the same bias |
| `converged_flag_from_0.6_tt`, `_from_1.5_tt` | converged set at 1638 and 1720 us with g/G 1.229 and 1.145 | the flag judges only how still g is (finding E2), and g sits over G |
| `freeze_step_10pct_tt` | G moved -14.1% on average, g -6.0%, 0.42 of G's move | the estimator's speed at its first step sizes |
| `cold_start_n20_ss_hot` | locked in 12.4 us on band 31 at code 212 with status 0x241 | the check asks for a band under 31, but the blocks file's own lock point for N = 20 is band 31 at code 213.6, so the VCO's top band at ss_hot, not the logic |
| `drift_16_codes_ss_hot` | lock held, g/G 0.804 to 0.865 against G 1.229 at rest | the estimator's standing bias |
| `converged_flag_from_0.6_ss_hot`, `_from_1.5_ss_hot` | converged never set within 2.5 ms, g/G 0.955 and 0.799 at the end | the estimator: g does not hold still within g/64 for four windows |
| `relock_new_n_16_to_20_ss_hot`, `_20_to_16_ss_hot` | lock after 11.2 and 12.5 us, converged hidden throughout, then g/G 0.605 and 0.735 at 400 us (3.3 and 2.7 MHz) | the estimator's wander after the restart (note "Relock with a new N: g wanders off once the ladder restarts") |

The first nine checks failed in the same way on the logic before the changes for a lock that never comes (commit ba8df83, same blocks files), so those changes moved no existing result.

Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. They worked concrete cases through it by hand and with small sampled-loop scripts, and ran no circuit simulation. A second reading of the plan later added cases R1 to R3. The table keeps every finding with the case that broke the plan, how serious it is, what we changed, and the test or run that now covers it. Where the part is not built yet the table says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 0
     - The estimator of the reference letter (FIR on the integrated quantization error s, compared with the detector output) learns the closed-loop response, not G, once the loop is as fast as the FIR span. At 0.25 loop gain per cycle the Wiener tap sum is 0.3 G, and an adaptive run with a bang-bang detector drifts to 0.34 G because a low g raises the loop gain.
     - serious
     - Instrumental-variable form. The FIR runs on the accumulated code deviation X and each tap is correlated with s, which is independent of the loop's noise.
     - Estimator test ``eight_tap_poles_*`` (Verilated ``gain_lms`` in the discrete-time loop) and ``referenced_form``, which prints the referenced form's g/G. Model rows gain_estimate and single_tap_bias; the model records the referenced form's bias in the estimator test.
   * - 1
     - beta*fr/2pi is the unity-gain frequency, not the -3 dB bandwidth. With beta = 0.25 the -3 dB bandwidth is 3.7 to 4.5 MHz and the phase margin 26 to 38 degrees with the RC poles 30% either side.
     - serious
     - beta = 0.12 and alpha = beta/32, set from the closed loop at the real 1.5-cycle latency. The half-cycle path from the code register to the DAC's falling-edge register must be constrained in the flow.
     - Model rows bandwidth_ref1ps and bandwidth_ref2ps at three corners, and the estimator test's bandwidth cases. The flow slack rows stay pending until a routed run of the flow finishes.
   * - 2
     - Freezing the integral path loses lock. With the integral held and the supply moving from 1.80 to 1.71 V, the proportional path corrects about 50 ppm against a 4 to 5% move and the loop slips within 50 cycles.
     - serious
     - Freeze holds the taps, g, 1/g and the band only. The PI filter keeps tracking.
     - Estimator test ``freeze``: taps, g and 1/g hold exactly while the code tracks a 10% drop of the ring gain. Model rows freeze_return and freeze_drift.
   * - 3
     - The DAC's tracking range is used up by the band residual. At ss_hot with the target near a band edge a +-8% span leaves 2%, and a 5% droop or 4 K of bias drift then rails the DAC.
     - serious
     - Nearest band with a longer final count, and a DAC span sized for residual, droop and drift (about +-16%).
     - The tuning bench prints the span of every band (``span_min_pct``, ``span_max_pct``) at each corner. Logic-bench case ``drift_16_codes`` at every corner; the supply drift is the model's freeze test.
   * - 4
     - Cold start exceeds 20 us at N = 20. A count over W cycles resolves only 1/W, so a DAC search leaves 10 to 20 codes, and one acquisition gear then takes about 10 us.
     - serious
     - No DAC search. Band search with windows growing from 16 to 64 cycles, acquisition gears halving alpha and beta every 8 to 16 cycles.
     - Model row cold_start at N = 12, 16 and 20 at every corner, through the logic's own sequencer, band search and lock detector; logic-bench cases ``cold_start_n*``.
   * - 5
     - With calibration running while the lock code moves 16 codes in 600 us, X telescopes to (16 + beta/alpha) times the integral's change and g falls to 0.2 G within 40 us.
     - serious
     - X and e pass through the same second-order high-pass (corner about fr/256) before the FIR. s stays the correlating signal.
     - Estimator test ``drift`` (16 codes over 600 us, calibration on) and logic-bench case ``drift_16_codes`` at every corner.
   * - 6
     - The training signal is too weak for 400 us. At ss_hot with 2 ps reference jitter, s moves the detector by 1.1 to 1.6 ps against 6 ps, and g/G at 400 us was 0.69 to 0.86.
     - serious
     - Programmable quantizer step (1, 2 or 4 codes), and taps that start at the first lag the latency allows. R2 below changes how the step is used.
     - Estimator test ``settling`` prints the time to within 10% at the step in use; model row gain_settling at three corners.
   * - 7
     - The transistor loop's run time depends on an exact preset. A preset half a code off the deck's own lock point needs about 6,000 cycles to settle at beta = 0.12.
     - serious
     - The loop bench runs the same netlist open-loop at two codes of the chosen band, interpolates the exact fractional code for 1000 MHz and presets the integral path to it.
     - The loop bench (``loop``) prints the preset code and its own run time at every corner; its settling run and ten-cycle transistor run start from that code.
   * - 8
     - The ring's 8 ps share of the jitter assumed a near-ideal ring. At 800 MHz, 4 ps needs -104.6 dBc/Hz at 1 MHz, and a ring with a -150 dB figure of merit gives 11 to 20 ps.
     - moderate
     - Set the ring's share from .noise and its impulse sensitivity function first, and spend the spare power on the ring, with long channels.
     - Model row jitter at tt from .noise of the tuning path and the ring's impulse sensitivity function (bench ``model``), and the phase noise plot.
   * - 9
     - The lock flag can assert during a beat: after acquisition with a 2 to 5% frequency error the 64-cycle detector sum stays under its threshold in both windows.
     - moderate
     - Lock also needs the divider count in the same windows. R1 tightens this rule.
     - Logic-bench cases ``beat_3pct_fast`` and ``beat_3pct_slow``.
   * - 10
     - The planted bias fault failed no bench, because every bench started from an operating point where the bias already conducts.
     - moderate
     - A short bias bench ramps the supply from zero at each corner and prints the start-up time, with a row of the project's own.
     - Bench ``bias`` and row ``bias_startup``; the fault ``bias_no_startup`` removes the start-up branch.
   * - R1
     - The lock detector accepts a loop that slips one cycle in 64. A 28 mV droop just after a window starts slows the ring by 1/64; the detector then reads 32 early and 32 late, the count of 63 is within one of 64, no DAC rail is reached, and lock stays asserted 1.6% off frequency.
     - serious
     - Sample the Gray count on the falling reference edge, where it is stable in lock, and require exactly 64 counts in every window.
     - Icarus bench ``lock_detect`` (63 and 65 counts); logic-bench cases ``slip_1_in_64_fast`` and ``slip_1_in_64_slow``.
   * - R2
     - g learnt with a 4-code quantizer step is wrong once the step returns to 1 code, because G depends on the jitter at the detector, which includes the modulator's. With 1.2 ps a code and 5 ps from other sources, G rises 35% and g ends 26% low, and relearning takes longer than the settling limit.
     - serious
     - One quantizer step for training and tracking, chosen to meet the settling and jitter limits together. Every g, bandwidth and jitter row is measured at that step.
     - The estimator test trains and tracks at one step and prints it; the model's rows run at the register's reset step.
   * - R3
     - Freeze holds the band, but a change of N or a recovery from loss of lock needs a new band. Calibrated at N = 16 and frozen, a relock at N = 20 with the band held asks the ring for 25% more on a +-16% DAC span, and lock never returns.
     - serious
     - Relock always runs band search, even with freeze set. Freeze then holds the new band together with the taps, g and 1/g.
     - Logic-bench cases ``relock_frozen_search`` and ``relock_frozen_taps``.

The reviewers also checked and found sound: the loop's sign from detector to ring, that N*KT is the same for every N and band (so g carries over an N change), band overlap well over 10% with steps of at most 7%, an RC pole spread of -25 to +35% from res_high_po and the MIM capacitor, eight taps covering at least 97% of the filter's response at -30% poles, the divider output staying under the counter's 125 MHz during band search, analog power near 10 mW before the ring's noise budget, and the reference spur with the detector and the DAC half a cycle apart.

Review of the first closed loop
-------------------------------

The first closed loop was reviewed after it landed, by reading its netlists, benches, logic, estimator test and CI output, with hand estimates, small scripts and five simulations (the whole transistor loop at tt, a whole CI run, the DAC's carry, the tuning path's noise and the ring at the crossings). A1 to A3 changed the bias, the DAC and the V-to-I, and the VCO has been drawn since.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - No row of the closed loop could be judged in CI. The whole transistor loop at tt ran over two hours without finishing, so lock, spur, power and model agreement were all unmeasured.
     - serious
     - The specification's two runs at every corner. A settling run keeps bias, DAC, filter and detector as transistors with the logic acting, and replaces the ring and divider by a phase integrator fitted at the corner. Ten reference cycles on transistors alone, started in lock, then show the count and the sign of the correction and give the spur and the power.
     - Bench ``loop`` at tt, ss_hot and ff_cold: rows lock_typical, lock_corners, reference_spur, analog_power, model_agreement and the project's own loop_count and loop_sign. The whole transistor loop is ``make loop-full``, outside CI; its runs are recorded in the note "The whole transistor loop at tt".
   * - L2
     - A new user's ``make loop`` ran the whole transistor loop for over two hours.
     - moderate
     - ``make loop`` now runs the two-run loop and the model at tt and prints the results table; the long run has its own target.
     - ``make loop`` (``tools/main_job.sh``).
   * - W1
     - The loop's gain was wrong for 83 cycles after reset. The loop filter's steps read zero for 17 cycles, then were 16 times too large for 32 cycles, because the serial divider's first 1/g came from g = 0. The whole transistor loop at tt rang at 140 ps and missed 30 ps (63.3 ps).
     - serious
     - The taps, the divisor, 1/g and the loop filter's products come out of reset holding the values of the reset values of g preset, beta and alpha, which the registers share.
     - Icarus benches ``core`` and ``pll_ctrl`` check the proportional step on each of the first 100 cycles after reset; the logic bench's case ``first_step``; the whole transistor loop on the repaired logic (the note "The whole transistor loop at tt").
   * - E1
     - gain_settling could not be met at a 1-code step, and a coarse training step was biased (1.19 to 1.20 G at 2 or 4 codes).
     - serious
     - One step for training and tracking, chosen by the model. The bias at 2 codes is the estimator measuring the detector's gain for its own dither while the bandwidth follows the small-signal gain 2p(0); at 2 codes the dither is most of the detector's input. The model chose 1 code, the reset value of the step register.
     - Model row gain_settling, worst of eight seeds from the register's default g preset, with the same from 0.6 and 1.5 of G printed beside it, at tt, ss_hot and ff_cold. the note "Loop model: one quantizer step for training and tracking" and ``model-estimator-dither-bias.md``.
   * - E2
     - The converged flag asserted with g/G at 1.136 and 1.112, just after a gear change slowed g.
     - serious
     - Convergence is judged only after the estimator's last gear, on g moving less than 1/64 of itself over four windows of 4096 cycles.
     - Icarus bench ``estimator``; logic-bench cases ``converged_flag_from_*`` (g/G checked every cycle while the flag is set), which still misses at ss_hot and ff_cold because the flag judges stillness and g there is biased high by the dither in a loop without device noise.
   * - E3
     - Calibration restored after a freeze relearnt at the final, slowest gear, so g stayed 10 to 15% off for over half a millisecond.
     - serious
     - Clearing freeze restarts the estimator's gear ladder.
     - Icarus bench ``estimator``; model rows freeze_return and freeze_drift; logic-bench case ``freeze_step_10pct``.
   * - E4
     - A failed calibration had no way back but reset, and a relock needed reset, which also cleared the taps.
     - serious
     - Failed reloads the taps from g preset and holds 1/g at its reciprocal, software can ask for the same reload (control bit 7), and relock loads the integral through its own port.
     - Logic-bench cases ``failed_calibration_flag``, ``failed_calibration_hold``, ``failed_calibration_recover``, ``relock_frozen_search`` and ``relock_frozen_taps``.
   * - E5
     - The estimator test passed with beta and alpha at half and twice their values, and the one-tap case passed on g clamped at 0.
     - serious
     - Bandwidth is measured from the cross-spectrum of the reference's jitter and the output phase, and one tap is judged on its unclamped tap against a control run without the RC filter.
     - Estimator test cases ``bandwidth_ref1ps`` and ``bandwidth_ref2ps`` (they read 0.77 MHz at half and 3.66 to 3.91 MHz at twice beta and alpha); model rows bandwidth_ref1ps, bandwidth_ref2ps and single_tap_bias with ``onetap_control_ratio`` beside it. The control run reads about 0.35 G, not G: the DAC takes the code half a cycle late, so even without the filter the response splits over lags 1 and 2.
   * - A1
     - The noise of the bias and V-to-I mirrors alone is over the jitter limit (21 to 40 ps rms behind a 2 MHz loop).
     - serious
     - pll_bias feeds its three sinks from one degenerated output diode, so the DAC's reference and the V-to-I's reference share one mirror, and that diode's gate line is filtered at 1.7 kHz (4.7 Mohm and about 25 pF). A pole near 100 kHz would add more kT/C noise than it removes, so the pole sits below the jitter band (the note "Bias gate-line filter and its bypass"). The V-to-I runs at three times its first current with mirrors of 4 to 8 um length, its starving diodes are longer and wider (nmos 164/1, pmos 320/0.5), and vref is filtered near 400 kHz (the note "V-to-I and starving mirror: noise into the ring").
     - .noise of the tuning path in bench ``model``, now at every corner, feeds the model's jitter row. At tt the tuning path fell from 39.5 to 8.4 ps by hand (first-order 2 MHz high-pass), and the model's jitter row from 1258 to 19.1 ps (schematic, the note "Noise of the tuning path and the ring at 800 MHz"). On the extracted VCO the row read 20.2 ps, and 15.75 ps after the starving diodes and the V-to-I were resized. It still misses 15 ps (``signoff/pending``).
   * - A2
     - The DAC loses charge at every major carry (2.3 codes at the 127/128 toggle).
     - serious
     - An amplifier holds the dump at iout through a pmos follower, and each cell's output and dump switches are driven by equal inverters from the two outputs of its flop, so steering moves no drain node (the note "DAC: charge lost at the major carries").
     - Row ``dac_carry`` of the DAC bench at every corner and both crossings: the 127/128 toggle reads -0.10 LSB at tt and -0.01 LSB at ss_hot, against -2.27 and -7.22 before, worst 0.17 LSB over all points (schematic). The loop case is the settling run at ss_hot, whose lock code sits at 127.3: with the repaired DAC and the committed ring it no longer slips (count and sign errors 0, 30.2 ps against 30). With the drawn VCO the lock point at ss_hot moved to band 31, code 156.8, away from the carry, and the loop bench's count and sign errors there are 0 (CI run of d548b53).
   * - A3
     - A die that warms or cools 35 to 45 K after lock rails the DAC, and the ring misses the range at both crossings.
     - serious
     - pll_bias adds a branch whose current falls with temperature (a weak-inversion gate voltage across a diffusion resistor) to the core's in a ratio of fifteen to one, ahead of the output diode, so every output gets it and the DAC's span still tracks vctrl - vref. The ring at a fixed band and code moves -0.004 %/K at tt, against +0.43 %/K before (the note "Bias current against temperature").
     - Crossing rows of the project's own (``cross_*``: tuning, bias start-up, divider, detector and DAC at ss with -40 C and 1.71 V and at ff with 125 C and 1.71 V); model row ``temp_hold`` (lock temperature plus and minus 40 K over 10 ms at tt and ss_hot, the note "Loop model: temperature drift after lock").

Review of the updated plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A 1-code step bounds g/G to about 7.4% rms error in 400 us at ss_hot, so the worst of eight seeds rarely stays inside 10%.
     - serious
     - s stays the instrument. The model compared 1 and 2 codes on the real corner files and chose 1 code, because at 2 codes g converges faster but to a value biased by the dither and the bandwidth rows fail.
     - Model rows gain_settling and gain_estimate at three corners; the note "Loop model: one quantizer step for training and tracking".
   * - P2
     - A 100 kHz filter on the bias lines breaks start-up.
     - serious
     - A transmission gate shorts the filter resistor until about 3 us after the output diode conducts, and the filter sits behind the output diode so the core never charges its capacitor.
     - Bias bench row bias_startup at three corners and row ``cross_bias_startup`` at both crossings (0.26 to 0.39 us, limit 1 us, schematic); model row cold_start.
   * - P3
     - The flow would constrain the wrong half-cycle path.
     - serious
     - The flow (``flow/config.mk``, ``flow/pll_ctrl.sdc``) constrains early with an input delay and the code with an output delay, both against the falling reference edge, so each has half a period, and ``benches/flow/flow.py`` prints the slack of each path by name at both corners (the note "The logic in the stock flow"). In the routed run of 21 December (135 minutes on one core) early had +1.660 ns of setup slack at the slow corner, the worst path of the logic, and the code +4.067 ns.
     - ``make flow`` (early_setup_slack_ns, code_setup_slack_ns and the three flow rows); its report parsing in ``tests/test_flow.py``; bench flow runs it in CI since the narrower estimator (finding D2).
   * - P4
     - freeze_return cannot fail when the restore is broken.
     - serious
     - A logic-bench case freezes, steps N*KT by 10% and unfreezes, and checks that g is nearer the new G than the old 100 to 200 us after the restore.
     - Logic-bench case ``freeze_step_10pct``; a copy of the logic whose unfreeze does not restart the estimator fails it in every run made.
   * - P5
     - The loop's CI budget was counted twice, and a fifth fault was ordered.
     - serious
     - The project keeps four faults: the bias start-up branch, a filter capacitor slip, the estimator's update sign and a missing via in pll_vco. The DAC's bit swap, then a DAC weight slip, stopped bench model at its own checks, so the filter slip took their place (note "The circuit fault that moves a model row", and finding K4 below).
     - Fault ``lpf_cap_mult`` with ``fails = "spec:response_share"``; CI wall time and CPU minutes in each closing note.

Review of the drawn VCO and the model's rows
--------------------------------------------

The release with the drawn VCO was reviewed after it landed, by reading its netlists, layout script, logic, benches and CI output, with model runs that changed one thing at a time, ngspice runs of the extracted VCO with the rails' resistance added by hand, copies of CI's ten-cycle deck with a planted slip, and the flow's synthesis by module. The M, D and K findings below are built, and so is V3's logic. V1, V2, V4 and V5 belong to the redrawn VCO: it is drawn, and passes its own sign-off, but it is not merged, because bench model and bench loop found no operating point at ss_hot on it (note "Redrawn VCO: no operating point at ss_hot in the joined decks"), so each stands in ``signoff/pending`` under its own key. Model figures are from ``pll_model rows --seeds 8 --jitter`` on the block files in ``tests/cases``, which bench model wrote on 21 December at 23:30 to 23:33 UTC, and loop figures from design runs of bench loop on the same circuits.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The model added single-bit DAC levels, which put a 0.75-LSB step at 127/128 where the tt loop locked.
     - serious
     - Bench model measures the DAC's transfer at every code in the loop's own condition, and the model and the loop bench's model read that table alone (notes "Loop model: the DAC as a table" and "Loop bench: the model's DAC from the table").
     - Row ``model_dac_step`` at three corners (0.030, 0.109 and 0.042 LSB, beside the DAC bench's dac_dnl); at tt the N = 16 lock point is code 128.55 with a table step of 1.019 LSB there; the step command's test without a table.
   * - M2
     - The note on two states at tt mistook the freeze test's 1.71 V window for the same supply.
     - moderate
     - The note "At tt the estimator held g 16% above G after calibration" and the open list are corrected, and M1 is fixed.
     - freeze_return at tt (7.99%).
   * - M3
     - The filter's poles sat at 5.4 and 12.4 MHz at tt, so eight taps missed the loop's tail at ss_hot.
     - serious
     - pll_lpf is resized with the DAC's output and the V-to-I's gate counted (note "Tuning filter poles").
     - Rows ``lpf_pole1`` and ``lpf_pole2`` at tt (7.94 and 16.67 MHz; bench model's three-pole fit reads 7.67 and 17.62 MHz, open as lpf_fit_difference), ``lpf_measure`` on a known pair; row ``response_share`` at three corners (0.998, 0.990, 1.000); bench loop on the new poles meets lock_corners (18.1, 11.2, 19.0 ps).
   * - M4
     - g does not settle within 400 us, since a 1-code step gives little training energy.
     - serious
     - The estimator trains fast along two fixed shapes of the loop's response and slowly tap by tap, with g the sum of the taps, at a 1-code step (28.9, 21.7 and 29.8 ps at tt, ss_hot and ff_cold). Five forms are compared in the note "Gain estimator: settling within 400 us".
     - gain_settling at three corners, the worst of the preset, 0.6 G and 1.5 G (1191, 1200, 1200 us; from the preset alone tt settles in 317 us), open after the recorded attempts.
   * - M5
     - G in the rows was taken at the target, not at the model's lock point.
     - moderate
     - G comes from N·KT at the lock point where the model's ring runs, with Kbpd = 2p(0), and the model prints the fixed g that gives 2.0 MHz (note "Loop model: G where the ring runs, the g for 2 MHz and the eight-lag share").
     - gain_estimate at three corners (4.55, 1.36, 2.30%); g_for_2mhz_ratio 0.956, 1.015, 0.937.
   * - D1
     - The estimator's datapath took 30,314 of 35,431 cells.
     - serious
     - A 12x8 FIR with a register between the products and their sum, bit-true with the model. A sign-data update was tried and not kept, because it biased and slowed the taps (note "Gain estimator: a coarse instrument biased and slowed the taps").
     - Bench flow prints the cells of each module after synthesis (``synth_cells_*``, parsing tested in ``tests/test_flow.py``): gain_lms 19,508 cells with the narrow datapath, then 31,413 with the shaped two-rate update of M4, which routes clean in 42 CPU minutes with +1.91 ns of setup slack; the flow rows in CI.
   * - D2
     - The flow routed on one thread and did not fit in CI.
     - serious
     - The flow takes the machine's cores, runs at 30% utilisation and 0.50 density, and is bench flow of ``signoff/pll.toml``.
     - Rows logic_setup_slack, logic_hold_slack and logic_route in CI, with the bench's minutes.
   * - D3
     - Without lock, the logic tracked forever.
     - serious
     - Before lock, four windows in a row with a count other than 64 raise loss of lock; band search's end flags are status bits 9 and 10; converged is hidden while failed is set (note "Lock detection waited forever for a lock out of reach").
     - Logic-bench cases ``lock_never_comes_slow``, ``lock_never_comes_fast``, ``search_end_flag_locked`` and ``converged_cleared_when_failed`` (the last open, since 400 ps of jitter no longer takes g to its rail at tt); bring-up cases ``lock_never_comes``, ``lock_never_comes_fast``, ``lock_never_recover`` and ``search_end_flag_locked``.
   * - K1
     - loop_count counted ring edges between reference edges, which the preset fixes, so a divider at N - 1 read no error.
     - serious
     - The ten cycles count ring edges in each divided period against N and bound the phase error over the ten cycles (row ``loop_phase``, at most 30 ps; note "Loop bench: ten-cycle checks that can fail").
     - ``make loop-slips`` (``tests/loop_slips.py``, outside CI at 16.6 CPU minutes): with the divider at N - 1 the ten cycles read count_errors 10 and a phase error of 9973 ps, at N + 1 count_errors 9; unpatched at tt, 0 and 23.1 ps.
   * - K2
     - loop_sign never compared the detector's decision with the measured phase error, so an inverted detector read no error.
     - serious
     - Each decision is checked against the sign of the measured phase error wherever it exceeds 5 ps, beside the code and period checks.
     - ``make loop-slips``: with the detector's output inverted the ten cycles read sign_errors 9, all from the decision check, while the phase error stays under 30 ps; unpatched at tt, 0.
   * - K3
     - model_agreement compared two noiseless limit cycles, not the step's response.
     - moderate
     - Both runs start on one phase, the step's response is compared from the step until both have settled, and the hold's limit cycle is compared by amplitude and period (note "Model agreement over the step's response").
     - model_agreement at three corners (5.16, 1.44, 0.91%); ``model_limit_cycle_amplitude`` (2.4, 37.9, 23.3%); the period printed as a stretch row.
   * - K4
     - The model-row fault caught nothing and cost a quarter of the sign-off.
     - serious
     - A DAC weight slip stopped bench model at its noise check at every corner, so the fault is the first section's capacitor at ten times its value on the resized filter, named on response_share (note "The circuit fault that moves a model row").
     - Fault ``lpf_cap_mult`` in the faults group; design runs under it read response_share 0.679, 0.557 and 0.793. The row now comes from bench share, which measures the filter with bench model's own deck and fit and runs the model's response on its poles in about 16 s a corner, so the fault no longer reruns bench model (note "The circuit fault that moves a model row").
   * - K5
     - Matching was judged only on the duty cycle.
     - moderate
     - Benches dac_match and bpd_match draw one fixed-seed mismatch sample a run at tt and measure only near the DAC's major carries (eight codes) and the detector's flip point (ten halvings of a 100 ps window, read at the pins). The script ``benches/match.py`` takes the figures and is tested in ``tests/test_match.py`` (notes "DAC: unit mismatch at the major carries" and "Detector: offset spread from its smallest nmos").
     - Rows ``dac_match_carry`` and ``bpd_match_offset`` over ten samples at tt, each sample printed. The first design runs on the schematic blocks missed both. The DAC read 1.155 LSB at worst, with 3 of 10 samples over 0.5 LSB, from the spread of its lvt unit cells; with each LSB built of three stacks of three units it reads 0.226 LSB (note "DAC: unit mismatch at the major carries"). The detector read 9.53 ps at worst, with 3 of 10 over 5 ps, from three minimum-width nmos; with those resized for area it reads 3.04 ps (note "Detector: offset spread from its smallest nmos").
   * - V3
     - Band search runs on a ring 10 to 21% fast. At tt vbp and vbn settle 3.8 us and vref 4.7 us after power-up, while the sequencer's bias start ended at 1.28 us, and band_search.sv emulated on that ring ended N = 15 in band 18 instead of 20.
     - serious
     - The sequencer leaves bias start on two successive 64-cycle counts of the ring within one edge, with a time-out of eight windows flagged in status bit 11, and the model's ring follows the start-up that bench model measures (note "Bias start: band search on a ring that still settles"). Bypassing vref's filter during start belongs to the redrawn VCO.
     - Model row cold_start at three corners with the measured start-up on the present VCO (18.93, 16.37 and 19.01 us at tt, ss_hot and ff_cold, model runs on ``tests/cases``); logic-bench cases ``slow_bias`` and ``bias_never_settles``; ``tests/rtl/sequencer_tb.sv`` and ``pll_ctrl_tb.sv``; the measurement's tests in ``tests/test_startup.py`` and ``tests/model/measure_test.cpp``.

Review of the plan after the third review
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - The redrawn VCO lowers N·KT and with it the estimator's training.
     - serious
     - The quantizer step is stated in picoseconds as well as codes (28.9 ps at tt for 1 code at N = 16), so the redraw can choose the step in codes again.
     - gain_settling and gain_estimate in the redraw's rows; not built yet.
   * - Q2
     - A coarser step with faster poles breaks the jitter budget.
     - serious
     - The step stays at 1 code and the settling gain comes from the shaped two-rate form.
     - jitter at tt with that step: 16.81 ps, modulator 3.65 ps (open).
   * - Q3
     - A relock with a new N kept a g that no longer fits.
     - serious
     - Unless freeze is set, the estimator restarts its ladder from the kept taps after a relock, and status hides converged through the relock and the restart's first edge.
     - Logic-bench cases ``relock_new_n_16_to_20`` and ``relock_new_n_20_to_16`` at ss_hot: 2.22 and 2.09 MHz at 380 to 400 us after the lock flag.
   * - Q4
     - CI on a 2-core machine could pass 120 minutes.
     - serious
     - The benches and tests run side by side, and ``.ci/run`` prints its CPU minutes beside its wall time.
     - CI's CPU minutes, against 200.
   * - Q5
     - The range sized for 40 K cannot hold lock over the whole temperature range.
     - serious
     - temp_hold drifts 40 K inside -40 to 125 C at every corner; relock past that is for the redraw.
     - temp_hold at three corners (0 runs lost); rows ``drift_held``, ``drift_relock`` and ``drift_relock_time`` on the model's drift runs to the ends of the range and on runs made steeper until the code rails, which relock by themselves (note "Loop model: drift past what the lock holds, and the relock"), and the datasheet's paragraph on the drift the lock holds.
   * - S1
     - Cold start from another phase of the ring took 49.1 us at tt.
     - serious
     - Whole slipped cycles extend the detector during acquisition, and lock detection starts at gear 6.
     - cold_start over 40 ring phases at every N.

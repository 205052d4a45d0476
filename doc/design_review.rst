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
     - Estimator test ``eight_tap_poles_*`` (Verilated ``gain_lms`` in the discrete-time loop) and ``referenced_form``, which prints the referenced form's g/G. The model rows gain_estimate and single_tap_bias wait for the model.
   * - 1
     - beta*fr/2pi is the unity-gain frequency, not the -3 dB bandwidth. With beta = 0.25 the -3 dB bandwidth is 3.7 to 4.5 MHz and the phase margin 26 to 38 degrees with the RC poles 30% either side.
     - serious
     - beta = 0.12 and alpha = beta/32, set from the closed loop at the real 1.5-cycle latency. The half-cycle path from the code register to the DAC's falling-edge register must be constrained in the flow.
     - The estimator test runs at beta = 0.12 with the poles at 0.7, 1 and 1.3 of nominal. The bandwidth rows need the model, and the flow slack row needs the flow; both are pending.
   * - 2
     - Freezing the integral path loses lock. With the integral held and the supply moving from 1.80 to 1.71 V, the proportional path corrects about 50 ppm against a 4 to 5% move and the loop slips within 50 cycles.
     - serious
     - Freeze holds the taps, g, 1/g and the band only. The PI filter keeps tracking.
     - Estimator test ``freeze``: taps, g and 1/g hold exactly while the code tracks a 10% drop of the ring gain. The model rows freeze_return and freeze_drift wait for the model.
   * - 3
     - The DAC's tracking range is used up by the band residual. At ss_hot with the target near a band edge a +-8% span leaves 2%, and a 5% droop or 4 K of bias drift then rails the DAC.
     - serious
     - Nearest band with a longer final count, and a DAC span sized for residual, droop and drift (about +-16%).
     - The tuning bench prints the span of every band (``span_min_pct``, ``span_max_pct``) at each corner. The drift cases at every corner need the model.
   * - 4
     - Cold start exceeds 20 us at N = 20. A count over W cycles resolves only 1/W, so a DAC search leaves 10 to 20 codes, and one acquisition gear then takes about 10 us.
     - serious
     - No DAC search. Band search with windows growing from 16 to 64 cycles, acquisition gears halving alpha and beta every 8 to 16 cycles.
     - Not built yet: band search, sequencer and the model row cold_start are pending.
   * - 5
     - With calibration running while the lock code moves 16 codes in 600 us, X telescopes to (16 + beta/alpha) times the integral's change and g falls to 0.2 G within 40 us.
     - serious
     - X and e pass through the same second-order high-pass (corner about fr/256) before the FIR. s stays the correlating signal.
     - Estimator test ``drift`` (16 codes over 600 us, calibration on). The model's drift case and the logic-bench drift case are pending.
   * - 6
     - The training signal is too weak for 400 us. At ss_hot with 2 ps reference jitter, s moves the detector by 1.1 to 1.6 ps against 6 ps, and g/G at 400 us was 0.69 to 0.86.
     - serious
     - Programmable quantizer step (1, 2 or 4 codes), and taps that start at the first lag the latency allows. R2 below changes how the step is used.
     - Estimator test ``settling`` prints the time to within 10% at the step in use. The model row gain_settling is pending.
   * - 7
     - The transistor loop's run time depends on an exact preset. A preset half a code off the deck's own lock point needs about 6,000 cycles to settle at beta = 0.12.
     - serious
     - The loop bench runs the same netlist open-loop at two codes of the chosen band, interpolates the exact fractional code for 1000 MHz and presets the integral path to it.
     - The loop bench (``loop``) prints the preset code and its own run time. It runs by hand (``make loop``), because the whole transistor loop takes longer than CI may last; the lock rows are pending until it fits.
   * - 8
     - The ring's 8 ps share of the jitter assumed a near-ideal ring. At 800 MHz, 4 ps needs -104.6 dBc/Hz at 1 MHz, and a ring with a -150 dB figure of merit gives 11 to 20 ps.
     - moderate
     - Set the ring's share from .noise and its impulse sensitivity function first, and spend the spare power on the ring, with long channels.
     - Not built yet: the jitter row and the phase noise plot need the model and the ISF run.
   * - 9
     - The lock flag can assert during a beat: after acquisition with a 2 to 5% frequency error the 64-cycle detector sum stays under its threshold in both windows.
     - moderate
     - Lock also needs the divider count in the same windows. R1 tightens this rule.
     - Not built yet: lock detection and its logic-bench case are pending.
   * - 10
     - The planted bias fault failed no bench, because every bench started from an operating point where the bias already conducts.
     - moderate
     - A short bias bench ramps the supply from zero at each corner and prints the start-up time, with a row of the project's own.
     - Bench ``bias`` and row ``bias_startup``; the fault ``bias_no_startup`` removes the start-up branch.
   * - R1
     - The lock detector accepts a loop that slips one cycle in 64. A 28 mV droop just after a window starts slows the ring by 1/64; the detector then reads 32 early and 32 late, the count of 63 is within one of 64, no DAC rail is reached, and lock stays asserted 1.6% off frequency.
     - serious
     - Sample the Gray count on the falling reference edge, where it is stable in lock, and require exactly 64 counts in every window.
     - Not built yet: the rule is part of the lock detector's description, and the 1/64 offset case is listed for the logic bench.
   * - R2
     - g learnt with a 4-code quantizer step is wrong once the step returns to 1 code, because G depends on the jitter at the detector, which includes the modulator's. With 1.2 ps a code and 5 ps from other sources, G rises 35% and g ends 26% low, and relearning takes longer than the settling limit.
     - serious
     - One quantizer step for training and tracking, chosen to meet the settling and jitter limits together. Every g, bandwidth and jitter row is measured at that step.
     - The estimator test trains and tracks at one step and prints it. The jitter and bandwidth rows at that step wait for the model.
   * - R3
     - Freeze holds the band, but a change of N or a recovery from loss of lock needs a new band. Calibrated at N = 16 and frozen, a relock at N = 20 with the band held asks the ring for 25% more on a +-16% DAC span, and lock never returns.
     - serious
     - Relock always runs band search, even with freeze set. Freeze then holds the new band together with the taps, g and 1/g.
     - Not built yet: the rule is part of the sequencer's description, and the N = 16 to 20 relock while frozen is listed for the logic bench.

The reviewers also checked and found sound: the loop's sign from detector to ring, that N*KT is the same for every N and band (so g carries over an N change), band overlap well over 10% with steps of at most 7%, an RC pole spread of -25 to +35% from res_high_po and the MIM capacitor, eight taps covering at least 97% of the filter's response at -30% poles, the divider output staying under the counter's 125 MHz during band search, analog power near 10 mW before the ring's noise budget, and the reference spur with the detector and the DAC half a cycle apart.

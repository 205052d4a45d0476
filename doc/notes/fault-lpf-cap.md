# The circuit fault that moves a model row

The DAC's bit swap could not serve as the circuit fault for a model row. Bench model reads the ring's tables
against vctrl at codes 0, 64, 128, 192 and 255, and under the swap vctrl falls from code 64 to 128, so the bench
stops at its own check ("vctrl does not rise with the code", design run at tt on a patched copy) and prints no
model row. A crash is no catch. The tables could be rebuilt around a falling DAC, but the loop has no use for
such a DAC, and the bench's check is the right answer to one.

The fault is now a slip in pll_lpf: the first section's MIM capacitor with mult 40 where 4 was meant. Bench
model at tt on a patched copy (design run, extracted pll_vco) measured the filter's poles at 1.26 and 6.26 MHz,
against 5.44 and 12.40 MHz, and the model then read:

| Row | Without the fault | With it |
|---|---|---|
| cold_start | 13.81 us | 2000 us (no lock within the run) |
| bandwidth_ref1ps | 2.07 MHz | 0 (no tracking) |
| single_tap_bias | 0.655 | 1.229 |
| gain_estimate | 7.4% | 37387% |
| jitter (estimate) | 15.9 ps | 45.9 ps |

The fault entry names cold_start. With it the circuit faults are the bias start-up branch and this capacitor,
and the DAC's dac_dnl row keeps its own known-answer check in the DAC bench.

## The fault at ss_hot

Only tt had been run under the fault. In the CI run on commit 17ef19a the fault's bench model read cold_start
961 us at tt (the model's ring now read through its smooth table; 13.8 us without the fault) and 15.1 us at
ff_cold, where the first pole falls to 1.65 MHz. At ss_hot the bench stopped at its check that the filter's
response is two real poles within 2% of its DC gain: the fit missed by 3.1%. A run that gives no value leaves
the row without a catch, so signoff failed the fault. With five times the capacitor instead of ten (design runs
on a patched copy) the fit still missed by 2.7% at ss_hot, and cold_start was met anyway: 13.8 us at tt and
15.1 us at ff_cold, with the bandwidth at 2.21 and 2.65 MHz. The two-pole check guards the model against
a filter it cannot represent, so it stays, and the fault stays planted with its miss in signoff/pending.
A fault for a model row that every corner's bench can read is still to be found.

## The fit no longer stops the bench

Bench model now fits three real poles and prints the miss (blocks-fit-tolerances.md). We ran the bench's
filter deck at ss_hot by hand on a copy of that run's netlist with the slip (mult 40), with signoff's
ngspice start-up lines, and the fit read 0.89 and 5.07 MHz with a miss of 0.00004 of the DC gain (4.06 and
10.02 MHz without the slip). The whole bench under the fault, and so the model's cold_start at ss_hot, was
not run.

## On the resized filter

The filter has since been resized for poles near 8 and 16 MHz (the note "Tuning filter poles"), so the old patch no
longer applied. Since bench model reads the DAC as a table over every code, we first tried a weight slip in the DAC:
its top cell at 256 units, then at 160 units, where 128 were meant. Bench model on a patched copy at all three
corners (design runs of `signoff sim signoff/pll.toml model` on commit 8d04160 with the 160-unit patch) read the table's
step error as 27.2 LSB at tt and 27.5 LSB at ff_cold, and the model moved: g 22% under G at tt and 117% over it at
ff_cold, where the loop no longer tracked. But at every corner the bench's noise deck found vctrl off the value it
interpolates from the DAC's end points (0.869 V against 0.894 V at code 107 at tt), so the model ran without device
noise and exited with an error, and at ss_hot the bench stopped there. A run that gives no value is no catch, so the
DAC slip was dropped.

The planted fault is the capacitor slip again, on the resized filter: the first section's MIM capacitor with mult 40
where 4 is meant. It is named on response_share, the share of the loop's response within the estimator's eight
lags, which the filter's poles set. Design runs of bench model on a patched copy of commit 8d04160 read, against the
runs of the same commit without the patch (the runs that wrote the block files in tests/cases):

| Row | tt | ss_hot | ff_cold |
|---|---|---|---|
| filter poles (MHz) | 7.63, 17.16 to 1.46, 10.66 | 5.98, 13.27 to 1.09, 8.26 | 9.69, 22.70 to 1.97, 13.33 |
| response_share (at least 0.98) | 0.998 to 0.679 | 0.990 to 0.557 | 1.000 to 0.793 |
| bandwidth_ref1ps (MHz) | 1.662 to 1.719 | 2.083 to 1.216 | 1.603 to 2.417 |
| gain_estimate (%) | 6.05 to 1.59 | 1.59 to 46.53 | 4.12 to 20.57 |
| single_tap_bias | 0.599 to 1.027 | 0.845 to 1.566 | 0.589 to 0.808 |
| cold_start (us) | 13.81 to 15.09 | 13.81 to 28.91 | 13.81 to 13.81 |
| jitter (ps, estimate) | 17.1 to 42.0 | 16.4 to 52.3 | 18.3 to 31.4 |

response_share fails at every corner and every bench run under the slip gave all its values. At tt the estimator
still finds the gain, so the bandwidth holds, but the response it trains on is no longer the loop's.

Rerunning bench model at three corners cost the faults group about 36 CPU minutes of CI's 200. response_share now
comes from bench share, which measures the filter with bench model's own deck and fit and runs the model's response
on its poles (build/model/pll_share, the same function as the model's rows), in about 16 s a corner. Under the slip,
`signoff run signoff/pll.toml --only faults` on the working tree of 22 December read 0.679, 0.557 and 0.792 at tt,
ss_hot and ff_cold; bench model still prints its own response_share_8lags beside the rows it runs on those poles.

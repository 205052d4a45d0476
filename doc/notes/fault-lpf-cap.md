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

## Replaced

The capacitor slip is no longer in the project. The filter has since been resized for poles near 8 and 16 MHz
(the note "Tuning filter poles"), so the patch no longer applies to pll_lpf. It also never counted, because
bench model stopped at ss_hot on its own two-pole fit. Now that bench model reads the DAC as a table over every code, a
weight slip in the DAC reaches the model's rows without tripping a check of the bench, as long as the transfer
still rises at every code. The circuit fault for a model row is now the DAC's top cell at 160 units (the note
"The DAC's top cell at 160 units").

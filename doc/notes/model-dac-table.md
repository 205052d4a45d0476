# Loop model: the DAC as a table

## The false step

Bench model used to read the DAC at code 0, at each single bit and at code 255, and the model added the
single-bit levels to get every other code. Measured one at a time near code 0, the bits sum 1.45 LSB above
the measured full scale at tt, so the superposed transfer put a step of about 0.75 LSB at 127/128 that the
transistor DAC does not have (the DAC bench reads 0.012 LSB DNL there). At tt the loop locks at N = 16 near
code 128.5, right on that step. The modulator's dither then landed on two unequal steps, the detector's
input rose to 19.2 ps rms, g read 1.12 to 1.16 G and the bandwidth 1.45 MHz (design review, section "Review
of the drawn VCO and the model's rows", finding M1).

## The table

Bench model now measures vctrl at every code and writes it as dac_table_v (with _s2, _warm and _cool for the
other supply and temperatures). One transient steps the tuning path's DAC through all 256 codes, one code a
reference cycle, with its input register clocked by the reference, into the filter with the bias loaded as in
the loop. An ammeter sits between the DAC and the filter, and each code's current is averaged from 10 to 18 ns
after the falling edge that loads it, after the register's switching charge. The V-to-I's gate draws no
current, so once settled vctrl is the current times R0, and the filter's lag does not enter the table. The
currents are scaled onto the static levels at codes 0 and 255, which the short operating-point deck still
measures. The model reads the table and never adds single-bit levels. The single-bit levels stay in the file
for reference only (dac_bit_v), and a file without a table is refused by the rows and by the `step`
command. The loop bench measures the same table for its step file.

| Figure | Meaning |
|---|---|
| dac_table_step_error_lsb | worst step of the table against its mean step, to compare with dac.dnl_lsb |
| dac_table_worst_step_code | the code below that step |
| dac_table_anchor_error_lsb | the table at code 128 against the static level there, which shows R0's and the output resistance's nonlinearity |
| dac_step_lsb_n12, _n16, _n20 | the table's step at each lock code, in mean steps (bench) |
| dac_step_lsb_at_lock | the same at the model's mean code over the 2 ps bandwidth window (model) |

Each table run takes about 100 s of one core at tt. Loosening ngspice's truncation tolerance (trtol 40) saves
a sixth and moves no code by more than 0.003 LSB. A 2 ns step limit halved the run but moved the codes by up
to 0.05 LSB, so we did not keep it.

## Results

Bench model at each corner (signoff sim, design runs on the circuits of this release, extracted pll_vco,
other blocks schematic; the block files in tests/cases are these runs). The DAC bench's DNL is from the CI
run on commit 17ef19a.

| Corner | dac_table_step_error_lsb (code) | at the other supply | DAC bench dnl_lsb | anchor error | step at the N = 16 lock code |
|---|---|---|---|---|---|
| tt | 0.020 (127) | 0.044 | 0.012 | -0.03 LSB | 1.010 at 128.55 |
| ss_hot | 0.088 (127) | 0.085 | 0.017 | -0.11 LSB | 0.997 at 166.45 |
| ff_cold | 0.036 (191) | 0.021 | 0.011 | -0.003 LSB | 1.001 at 123.41 |

The table reads larger steps than the DAC bench, most at ss_hot. The DAC bench loads the DAC with R0 alone
and a lighter bias, so the two are not the same condition, and we did not follow the difference further. Both
are far below a step that could hold the loop.

The model at tt on the new file, against the CI run on commit 17ef19a with the superposed bits:

| Row at tt | Superposed bits | Table |
|---|---|---|
| bandwidth_ref1ps / ref2ps | 1.469 / 1.446 MHz | 2.054 / 1.977 MHz |
| gain_estimate | 12.0% | 0.9% |
| freeze_return | 45.5% | 2.1% |
| jitter (estimate) | 19.7 ps | 16.0 ps |

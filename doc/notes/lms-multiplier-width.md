# Gain estimator: a size cast turned the FIR into 40-bit multipliers

## What failed

`yosys -p "read_slang rtl/gain_lms.sv; synth -top gain_lms"` ran for more than 13 minutes in abc without finishing. Before abc the design had 35,000 generic cells.

## Cause

Each FIR term was written as `40'(coefficient * regressor)`. A size cast evaluates its operand in the cast's width, so both operands were sign-extended to 40 bits and each of the eight products became a 40 by 40 multiplier.

## Fix

Each product now goes to a variable of its exact width (15 by 13 bits into 28) and is sign-extended afterwards. The update products (10 by 10 bits) follow the same rule, and the regressor, instrument and prediction error were narrowed to what the loop needs (13, 10 and 10 bits). The same synthesis now finishes in 19 s with 24,700 generic cells.

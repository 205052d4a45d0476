# Synthesis check ran for over ten minutes

## What failed

`make synth` with Yosys's default ABC script had not finished after ten minutes once gain_lms was in the design. Before the mapping, pll_core had 37,076 generic gates, most of them the estimator's multipliers.

Seen in the synth rule and a private repeat of it.

## Cause

The default script for a Liberty mapping starts with &fraig -x and scorr, which are slow on a wide multiplier array. Running `synth` with its own ABC pass and then a second ABC mapping doubled the cost.

## Fix

The rule runs `synth -flatten -noabc`, then one ABC mapping with the script `strash; dc2; &get -n; &nf; &put`. It takes about 13 s and gives 20,962 cells (171,343 um2 at tt). The rule only checks that the logic maps. The flow does its own timing-driven synthesis.

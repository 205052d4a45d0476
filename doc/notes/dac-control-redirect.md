# DAC bench: comparisons in ngspice's control language

The first run of the dac bench (`signoff sim signoff/pll.toml dac --corner tt`) was voided by two lines of "Error: ambiguous output redirect." and printed no figures. The self-test lines summed comparisons such as `(abs(dnl_worst - 0.4) > 1e-9)` inside `let`, and the control language reads `>` on a command line as a redirection of its output.

Comparisons inside `let` now use the word operators `gt` and `ne`. A `>` in the condition of `if` or `while` is read as a comparison and stays. The tuning bench had the same lines and was changed the same way.

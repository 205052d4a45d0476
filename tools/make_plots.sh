#!/usr/bin/env bash
# Plots for the datasheet from the last tt runs of the loop and tuning benches (signoff sim
# signoff/pll.toml loop --corner tt, and the same for tuning), or from the files that LOCK_CSV and
# TUNING_LOG name (a whole signoff run keeps them under build/signoff/pll/spec), and the model
# bench's phase_noise.csv at tt (PHASE_NOISE_CSV). The lock plot is the loop bench's settling run.
# It writes doc/*.png, which are committed.
set -euo pipefail

runs=build/signoff
lock_csv=${LOCK_CSV:-$runs/pll.sim.loop/spec/loop/tt/phase_error.csv}
tuning_log=${TUNING_LOG:-$runs/pll.sim.tuning/spec/tuning/tt/run.log}
noise_csv=${PHASE_NOISE_CSV:-$runs/pll.sim.model/spec/model/tt/phase_noise.csv}
for input in "$lock_csv" "$tuning_log" "$noise_csv"; do
    [ -f "$input" ] || { echo "make_plots: $input is missing; run the bench at tt first" >&2; exit 1; }
done

/usr/bin/python3 tools/plots.py lock "$lock_csv" doc/lock_transient_tt.png --title \
    "Settling run at tt: ring and divider fitted at the corner, bias, DAC, filter and detector as transistors"

# band, code, f_mhz rows from the tuning bench's figures
table=$(mktemp)
echo "band,code,f_mhz" > "$table"
sed -nE 's/^f(0|255)_mhz_band([0-9]+) = ([-+0-9.eE]+)$/\2,\1,\3/p' "$tuning_log" >> "$table"
rows=$(($(wc -l < "$table") - 1))
[ "$rows" -eq 64 ] || { echo "make_plots: $tuning_log gave $rows band figures, not 64" >&2; exit 1; }
/usr/bin/python3 tools/plots.py tuning "$table" doc/tuning_tt.png
rm -f "$table"

/usr/bin/python3 tools/phase_noise_plot.py "$noise_csv" doc/phase_noise_tt.png

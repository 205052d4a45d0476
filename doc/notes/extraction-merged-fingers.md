# Extracted VCO: one instance per device

Magic writes every finger of a transistor and every unit of a MIM bank as its own instance. The drawn pll_vco
came out with 881 instances (326 lvt pmos fingers alone, most of them the 5 um fingers of the three starving
devices), against about 200 devices in the schematic. Every bench simulates this netlist, and ngspice evaluates
each instance at every time step, so the ring runs of benches tuning, model and loop took two to four times
longer on the drawn cell than on the schematic, and bench model ran 57 minutes at tt in CI.

Fingers with the same model, nets and sizes carry the same current and charge, so `make layout` now takes
Magic's extraction (`signoff extract`, with the schematic's net names) and writes one instance with `m` for each
such group (`tools/merge_parallel.py`, tested in `tests/test_merge_parallel.py`). A transistor with drain and
source swapped, and its areas with them, is the same device. Edge fingers with other diffusion areas stay
apart, and every parasitic capacitor stays as extracted. pll_vco's `extracted` key in signoff/pll.toml points at
the merged netlist, which signoff matches against the schematic before any bench uses it. signoff/vco.toml
keeps Magic's own netlist.

The merged netlist had 204 instances (213 since the V-to-I was resized, from 1150). Run on the same deck (bench model's first table session at tt, four
ring runs), both netlists gave the same frequencies to 2 ppm, and the merged one ran about four times faster.
Bench tuning at tt went from 12.2 to 5.8 minutes with band_low, band_high and band_overlap unchanged
(346.9 MHz, 1374.5 MHz, 66.76%; `signoff sim` at tt of 02:21 UTC, 21 December).

Merging fingers into one instance would change a mismatch run, since `m` copies one random draw to every
finger. No bench draws mismatch on pll_vco yet; the duty bench, which will, must use Magic's own netlist.

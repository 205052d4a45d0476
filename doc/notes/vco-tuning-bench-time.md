# Tuning bench: CPU time

The first tuning bench settled the filter from a rough start at each code (260 ns), then ran every band for 50 ns with a 12 ps step, measuring 8 ring cycles. With the bias, DAC, filter, VCO, divider, detector and output buffer in one netlist, ngspice takes 25 to 45 ms a time step on this machine, so the run at tt needed well over 20 minutes. It was stopped after 20 of its 64 runs.

Three changes brought tt and ss_hot to 6.0 minutes of CPU each (`signoff sim signoff/pll.toml tuning --corner tt`, then ss_hot, on this machine while other benches ran).

- The DAC register's slave latches get an initial condition for the code, so the transient's operating point already holds the settled filter. vctrl moves by under 0.5 mV while the ring runs (drift_mv).
- The ring is started from p1 held 50 mV under its metastable level, found by an operating point at each code. Holding p1 at 0 V leaves a tail of about 0.5% on the period that lasts 5 ns, while the small kick brings the third period within 0.2% of the tenth (private runs of the VCO alone at tt, band 31).
- Each band runs 4 periods of its expected frequency at 50 steps a period and measures one period after the first two. Bands change by alter rather than alterparam, because each reset of this netlist costs about a second.

The detector was also replaced by a kit inverter on the divider output, since it is not a load of the ring.

ff_cold still takes 13 minutes of CPU. ngspice needs about 8 Newton iterations a time step there against 4 at tt, and a run of the VCO alone shows where they go: 8 at band 31, where every bottom plate floats on its keeper, and 5 at band 0, where every plate is grounded. A keeper of 1 um at 0.15 um brings band 31 down to 6.3 but adds 1.3% to the period, so it was not taken. Looser vntol, abstol and chgtol cut the count by under 5%, and a larger gmin not at all.

# Redrawn VCO: no operating point at ss_hot in the joined decks

On the redrawn cell (5 um bank units, extracted), bench model at ss_hot did not finish: its joined ring run (bias, DAC, filter, VCO, divider, detector and output buffer together, band 29, code 128) failed dynamic and true gmin stepping and source stepping, warned of a singular matrix at a node between two segments of the fixed share's gate-line resistor (`xpll.xvco.net_217_775_63_925`), and then ran its transient operating point for 35 CPU minutes without a time step. Bench loop's open-loop ring run at ss_hot (band 29, code 89) stopped the same way at another such node. The tuning bench converged at ss_hot and at both crossings, and bench model and bench loop finished at tt and ff_cold (design runs of 22 December, 03:49 to 04:35 UTC).

The fixed share's filtered lines vbpf and vbnf reach DC only through 8 Mohm of xhigh poly (Rfp, Rfn), and the layout draws each as 80 segments of 17.5 um, so the extraction holds 79 nodes a line that only xhigh poly ties down. The kit's xhigh model grows with the voltage across it, so such a node has far operating points (the circuit's own notes met the same hazard on dly at the slow crossing). Merging each chain into one device in a copy of the extracted netlist removed the singular-matrix warning but not the failure: the joined run still fell back to its transient operating point and had not advanced after 2 minutes, so the lines themselves, held by xhigh poly alone while the bypass is open, are the likely cause.

Not fixed yet. A fix needs a DC path for vbpf and vbnf that is not xhigh poly alone (for example the filter's resistor in high-resistance poly with a larger MOS capacitor, or a leak of the diode's own type across it), then bench model and bench loop at ss_hot again. The redraw waits on its own branch until then.

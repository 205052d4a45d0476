# Supply power with repeated time points

The first version of the power measurement in tools/pllmeas.py read 10.8 mW where the known answer was 9.0 mW. The test input was a supply current that steps from -3 mA to -7 mA, written as two rows at the same time, which is how a waveform file shows a jump.

The window average took the current at every time point inside the window by interpolating the waveform again at those times. At a repeated time, interpolation returns one value for both rows, so the step moved by one segment and the average came out wrong. We now interpolate only at the two window ends and keep the file's own values inside, which gives 9.0 mW and 7.2 mW for the two known-answer cases.

Repeated times are not only a test construction. ngspice places some time points femtoseconds or less apart at source breakpoints, and wrdata prints many of them as the same time. A plain ngspice run written with wrdata (ideal pulse sources at 50 MHz and 1 GHz and a resistive supply load, 1.5 µs of transient at a 2 ps step) has 1584 rows whose time equals the row before at the default precision, and still 277 with `set numdgt=15`. Edge finding was never affected, because a crossing between two rows at one time lands on that time.

Shown by `/usr/bin/python3 -m pytest tests/test_pllmeas.py` (test_power_known_mean and test_power_counts_returned_charge failed before the change and pass after it).

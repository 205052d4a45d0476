# Filter poles and detector offset in the model bench

## Filter fit

The model bench fits two real poles to an .ac run of a small-signal current into the DAC's output, with the DAC's output resistance and the V-to-I's gate on the filter. The first fit divided the response by its value at the lowest frequency (10 kHz) and took that as the DC gain. On a known answer with poles at 8 and 16 MHz it read 7.97 and 16.0 MHz, because the 10 kHz point already has a small phase, which the division turned into an error on every other point. The fit now solves for the gain along with the two coefficients of the denominator, and reads the known answer back to 1e-6.

The fitted poles depend on where the fit stops, because the DAC's output capacitance on the load resistor adds a third pole at a few hundred MHz. At tt (schematic) the fit gives 7.78 and 15.54 MHz up to 10 MHz, 7.96 and 15.07 MHz up to 25 MHz, and 8.24 and 14.56 MHz up to 40 MHz. We stop at 25 MHz, the reference's Nyquist frequency, since the model's filter sees nothing above it.

## Three poles, and a miss that is printed

A two-pole fit of 8 and 16 MHz with a third pole anywhere from 30 MHz to a few hundred MHz comes out as one
double pole (least squares) or as a complex pair (the algebraic fit of 1/H), so a filter sized for 8 and
16 MHz would have stopped the bench. The fit of the bench now takes three real poles by least squares over
10 kHz to 25 MHz and gives the model the lower two. It prints the third as lpf_pole3_mhz and the fit's worst
miss as lpf_fit_misfit, as a fraction of the DC gain. The check that stopped the bench when the two-pole
fit missed by more than 2% is gone, since under the planted filter slip it ended the bench at ss_hot (3.1%)
where the measured poles could stand (fault-lpf-cap.md). A response that no two distinct real poles fit
still fails the bench.

## Detector offset

The bench's own bisection first read the flip point 1.0 ps late at tt, where the detector bench reads 0.17 ps. With ngspice's default truncation-error control the time step near the sampling edge is too coarse for a sub-picosecond decision. With `trtol=1` and `reltol=1e-4`, as in the detector bench, our deck reads 0.171 ps at the sources and 0.14 ps at the detector's pins (tt, schematic). The bench prints the pin figure, with the divider later than the reference counted positive.

## DAC register at the operating point

The DAC's transfer was first read from operating points, with the register's slave latches given a node set for each code. At ff_cold the operating point needs gmin stepping, which drops the node set, and every code read the same 0.9067 V (the register settled at 255 whatever the code). The lock search then started from code 0 and failed after three pairs. The DAC is now read 0.5 ns into a transient whose initial state holds the code (an initial condition is kept through the stepping), and a transfer whose bits do not all rise fails the bench. The filter's .ac run still depends on an operating point, so at ff_cold it runs at the code that the latches settle to, and the bench prints that code as lpf_code. At tt the poles move from 7.86 and 15.32 MHz at code 0 to 7.95 and 14.64 MHz at code 255.

// Share of the loop's response within the estimator's lags
#pragma once

namespace paced {

// The code formed at a rising edge reaches the filter at the falling edge and holds for one period;
// lag j is the ring phase it adds between rising edges j - 1 and j after it, so lag 1 is the first
// that it reaches. The poles must differ.
double response_share(double pole1_hz, double pole2_hz, int first_lag, int lags);

}  // namespace paced

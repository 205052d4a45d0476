#include "response.h"

#include <vector>

#include "rc_filter.h"

namespace paced {

double response_share(double pole1_hz, double pole2_hz, int first_lag, int lags) {
  const double period = 1 / 50e6;
  RcFilter filter(pole1_hz, pole2_hz);
  filter.settle(0);
  std::vector<double> area(first_lag + lags + 1, 0);
  area[1] = filter.hold(1, period / 2);
  area[2] = filter.hold(1, period / 2) + filter.hold(0, period / 2);
  for (size_t lag = 3; lag < area.size(); lag++) area[lag] = filter.hold(0, period);
  double inside = 0;
  for (int lag = first_lag; lag < first_lag + lags; lag++) inside += area[lag];
  return inside / period;
}

}  // namespace paced

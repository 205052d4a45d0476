// pll_share: the share of the loop's response within the eight lags, from the filter's two poles
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>

#include "response.h"

namespace {

bool pole_of(const char* text, double& hz) {
  char* end = nullptr;
  errno = 0;
  hz = std::strtod(text, &end);
  return errno == 0 && end != text && *end == '\0' && std::isfinite(hz) && hz > 0;
}

}  // namespace

int main(int argc, char** argv) {
  double pole1 = 0, pole2 = 0;
  if (argc != 3 || !pole_of(argv[1], pole1) || !pole_of(argv[2], pole2)) {
    std::fprintf(stderr, "usage: pll_share POLE1_HZ POLE2_HZ (two positive numbers)\n");
    return 2;
  }
  if (std::fabs(pole2 / pole1 - 1) < 1e-3) {
    std::fprintf(stderr, "pll_share: the poles must differ (%g and %g Hz)\n", pole1, pole2);
    return 2;
  }
  std::printf("response_share_8lags = %.4f\n", paced::response_share(pole1, pole2, 1, 8));
  return 0;
}

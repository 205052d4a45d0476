// Second-order RC filter between the DAC and the V-to-I, as two real poles with unity DC gain
#pragma once

#include <cmath>

namespace paced {

class RcFilter {
 public:
  RcFilter(double pole1_hz, double pole2_hz)
      : w1_(2 * M_PI * pole1_hz), w2_(2 * M_PI * pole2_hz) {}

  void settle(double value) { first_ = second_ = value; }

  // Holds the input at u for a time h and returns the integral of the output over that time.
  // Exact for the two poles, so any hold length works (the poles must differ).
  double hold(double u, double h) {
    const double a = first_ - u;
    const double b = second_ - u;
    const double decay1 = std::exp(-w1_ * h);
    const double decay2 = std::exp(-w2_ * h);
    const double coupling = w2_ / (w2_ - w1_);

    const double area = u * h + b * (1 - decay2) / w2_
                        + a * coupling * ((1 - decay1) / w1_ - (1 - decay2) / w2_);
    first_ = u + a * decay1;
    second_ = u + b * decay2 + a * coupling * (decay1 - decay2);
    return area;
  }

  double output() const { return second_; }

 private:
  double w1_, w2_;
  double first_ = 0, second_ = 0;
};

}  // namespace paced

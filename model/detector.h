// Bang-bang detector: divider edge against the reference edge, with its offset and input noise
#pragma once

#include <cmath>

#include "noise.h"

namespace paced {

class Detector {
 public:
  Detector(double offset_ps, double noise_ps, uint64_t seed)
      : offset_s_(offset_ps * 1e-12), noise_s_(noise_ps * 1e-12), gaussian_(seed) {}

  void set_noise_ps(double rms) { noise_s_ = rms * 1e-12; }
  // -1: decide, 0 or 1: the decision is forced to that value
  void force(int value) { forced_ = value; }

  // Input time difference for the reference edge at t_ref, from the divider edges either side of it
  // (divider later is positive), less the offset and plus the noise: early when it is negative.
  // No divider edge within half a period reads late, as the sampling flop sees a low divider output.
  double input_s(double t_ref, double edge_before, double edge_after, double half_period) {
    noise_ = noise_s_ > 0 ? noise_s_ * gaussian_() : 0;
    const double before = edge_before - t_ref, after = edge_after - t_ref;
    double nearest = std::fabs(before) < std::fabs(after) ? before : after;
    if (!(std::fabs(nearest) < half_period)) nearest = half_period;
    phase_error_ = nearest;
    return nearest + noise_ - offset_s_;
  }

  bool decide(double input) const { return forced_ >= 0 ? forced_ == 1 : input < 0; }

  double phase_error_s() const { return phase_error_; }  // divider edge less reference edge
  double noise_s() const { return noise_; }

 private:
  double offset_s_, noise_s_;
  Gaussian gaussian_;
  double noise_ = 0, phase_error_ = 0;
  int forced_ = -1;
};

}  // namespace paced

// Reference clock: rising edges at k*T plus white jitter and an optional step, falling edges half a period later
#pragma once

#include "noise.h"

namespace paced {

class Reference {
 public:
  Reference(double period_s, uint64_t seed) : period_(period_s), gaussian_(seed) {}

  void set_jitter_ps(double rms) { jitter_s_ = rms * 1e-12; }
  void set_step(long cycle, double step_ps) {
    step_cycle_ = cycle;
    step_s_ = step_ps * 1e-12;
  }

  // edge k; the jitter of that edge is kept for the measurements
  double rise(long k) {
    jitter_ = jitter_s_ > 0 ? jitter_s_ * gaussian_() : 0;
    return origin_ + k * period_ + (k >= step_cycle_ ? step_s_ : 0) + jitter_;
  }
  double ideal(long k) const { return origin_ + k * period_ + (k >= step_cycle_ ? step_s_ : 0); }
  double jitter_s() const { return jitter_; }
  double period() const { return period_; }
  void set_origin(double t) { origin_ = t; }

 private:
  double period_;
  Gaussian gaussian_;
  double origin_ = 0;
  double jitter_s_ = 0, jitter_ = 0;
  long step_cycle_ = 1L << 60;
  double step_s_ = 0;
};

}  // namespace paced

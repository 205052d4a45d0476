// Reference clock: rising edges at k*T plus white jitter and an optional step, falling edges half a period later
#pragma once

#include <cmath>
#include <vector>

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

// A small phase modulation of the reference: a sum of sine tones, each on an exact bin of the
// measurement window so that the tones stay orthogonal over it
struct Tone {
  double hz;
  double amplitude_ps;
  double phase;  // radians at cycle 0
};

class PhaseTones {
 public:
  PhaseTones(const std::vector<Tone>& tones, double sample_hz) : tones_(tones), sample_hz_(sample_hz) {}

  // reference edge shift at cycle k
  double ps(long k) const {
    double sum = 0;
    for (const Tone& tone : tones_)
      sum += tone.amplitude_ps * std::sin(2 * M_PI * std::fmod(tone.hz * double(k) / sample_hz_, 1.0) + tone.phase);
    return sum;
  }
  const std::vector<Tone>& tones() const { return tones_; }
  double sample_hz() const { return sample_hz_; }

 private:
  std::vector<Tone> tones_;
  double sample_hz_;
};

// The bandwidth stimulus, on bins of a window of that many reference cycles. The loop's own output
// noise near 2 MHz is about 1e-4 ps^2/Hz, so the tones must be read over a long window. Their sum at
// the detector, through 1 - H, stays near 2.5 ps rms against the detector's 21 ps at tt, which lowers
// its gain by about 1.5%, and g follows. Larger tones would cut the error in proportion but move the
// gain by their square. Most of the stimulus sits on the three tones that bracket 1.6 to 2.4 MHz; the
// lowest tone only shows that the loop tracks, and costs little at the detector.
inline PhaseTones bandwidth_stimulus(long window, double sample_hz = 50e6) {
  struct Choice {
    double mhz, amplitude_ps;
  };
  const Choice choices[] = {{0.1, 2.0}, {1.0, 0.5}, {1.41, 1.0}, {2.0, 1.6}, {2.83, 1.4}, {4.0, 0.5}, {5.66, 0.5}};
  const size_t count = sizeof choices / sizeof choices[0];
  std::vector<Tone> tones;
  for (size_t i = 0; i < count; i++) {
    const double bin = std::round(choices[i].mhz * 1e6 * double(window) / sample_hz);
    // spread phases keep the peak of the sum down
    tones.push_back({bin * sample_hz / double(window), choices[i].amplitude_ps, M_PI * double(i * i) / double(count)});
  }
  return PhaseTones(tones, sample_hz);
}

}  // namespace paced

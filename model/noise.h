// Seeded frequency-noise generators: white plus flicker for each source, and white edge jitter
#pragma once

#include <cmath>
#include <random>
#include <vector>

namespace paced {

class Gaussian {
 public:
  explicit Gaussian(uint64_t seed) : random_(seed) {}
  double operator()() { return normal_(random_); }

 private:
  std::mt19937_64 random_;
  std::normal_distribution<double> normal_{0.0, 1.0};
};

// Frequency noise with S_f(f) = white + flicker / f (Hz^2/Hz, one-sided), held over each step of length
// dt. The flicker part is a sum of first-order sections two a decade from 300 Hz to 100 MHz; each
// section carries flicker * ln(ratio) of variance, which makes the sum 1/f between its end corners.
class FrequencyNoise {
 public:
  FrequencyNoise(double white_hz2, double flicker_hz3, double dt, uint64_t seed) : gaussian_(seed) {
    white_rms_ = std::sqrt(white_hz2 / (2 * dt));
    if (flicker_hz3 > 0) {
      const double ratio = std::sqrt(10.0);
      for (double corner = 300; corner < 1.2e8; corner *= ratio) {
        const double decay = std::exp(-2 * M_PI * corner * dt);
        const double sigma = std::sqrt(flicker_hz3 * std::log(ratio));
        sections_.push_back({decay, sigma * std::sqrt(1 - decay * decay), sigma * gaussian_()});
      }
    }
  }

  // next step's mean frequency offset (Hz)
  double next() {
    double value = white_rms_ * gaussian_();
    for (Section& section : sections_) {
      section.state = section.decay * section.state + section.drive * gaussian_();
      value += section.state;
    }
    return value;
  }

 private:
  struct Section {
    double decay, drive, state;
  };
  Gaussian gaussian_;
  double white_rms_ = 0;
  std::vector<Section> sections_;
};

}  // namespace paced

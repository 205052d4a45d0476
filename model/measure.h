// Measurements on model runs: spectra, bandwidth, settling, density at zero, integrated jitter
#pragma once

#include <complex>
#include <stdexcept>
#include <string>
#include <vector>

namespace paced {

struct MeasureError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Welch averages with a Hann window and half-overlapping segments of a power-of-two length;
// one-sided densities in units^2/Hz, and the cross-density of x and y.
struct Spectra {
  std::vector<double> hz;
  std::vector<double> xx, yy;
  std::vector<std::complex<double>> xy;
  int segments = 0;
};

Spectra welch(const std::vector<double>& x, const std::vector<double>& y, double sample_hz, size_t segment);

// -3 dB frequency of the transfer y/x = Sxy/Sxx: where |H|^2, averaged over nine bins, less the output noise's share of the cross-density, first falls
// under one half going up in frequency, interpolated between bins. Fails when H at the lowest bins
// is not near +1 (a swapped sign or no tracking) or when |H|^2 never falls under one half.
double bandwidth_hz(const Spectra& spectra);

// Index from which every later sample stays within tolerance of target (relative), trace.size()
// when the last one is outside; fails on an empty trace or a target that is not positive.
size_t settled_index(const std::vector<double>& trace, double target, double tolerance);

// Density at zero from the samples within a window of +-width/2, per unit of the samples
double density_at_zero(const std::vector<double>& samples, double width);

double rms(const std::vector<double>& samples);

// rms of a one-sided density (units^2/Hz) from low_hz to high_hz, trapezoidal on the bins
double integrated_rms(const std::vector<double>& hz, const std::vector<double>& density, double low_hz,
                      double high_hz);

// the value of largest magnitude, and the largest value
double worst_magnitude(const std::vector<double>& values);
double largest(const std::vector<double>& values);

}  // namespace paced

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

// what the loop did, as opposed to a record that cannot be measured
struct NoTracking : MeasureError {
  using MeasureError::MeasureError;
};
struct NoCrossing : MeasureError {
  using MeasureError::MeasureError;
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

// The bandwidth row's figure: bandwidth_hz, or 0 when the loop did not track the input near DC and the
// top bin's frequency when |H|^2 never fell, each with a note saying so (empty otherwise). A record that
// cannot be measured still fails.
struct BandwidthFigure {
  double hz;
  std::string note;
  double error_hz = 0;
};
BandwidthFigure bandwidth_figure(const Spectra& spectra);

// Transfer from a stimulus of sine tones to an output, read at each tone by correlation with it over
// the whole record (a lock-in). Every tone must sit on an exact bin of the record, so the tones and the
// output's mean do not leak into one another. The error is the standard deviation of |transfer| from
// the output's noise density at the tone.
struct TonePoint {
  double hz;
  std::complex<double> transfer;
  double error;
};
std::vector<TonePoint> tone_transfer(const std::vector<double>& stimulus, const std::vector<double>& output,
                                     double sample_hz, const std::vector<double>& tone_hz);

// -3 dB frequency from the tones: where |H|^2 first falls under one half going up, linear in dB and
// log frequency between the two tones either side. The lowest tone must read H near +1, else NoTracking;
// no tone under one half is NoCrossing. error_hz carries the two tones' errors through.
struct ToneBandwidth {
  double hz, error_hz;
};
ToneBandwidth tone_bandwidth(std::vector<TonePoint> points);

// The row's figure from the tones, printed as bandwidth_figure prints it: 0 without tracking, the
// highest tone's frequency without a crossing
BandwidthFigure tone_bandwidth_figure(const std::vector<TonePoint>& points);

// Index from which every later sample stays within tolerance of target (relative), trace.size()
// when the last one is outside; fails on an empty trace or a target that is not positive.
size_t settled_index(const std::vector<double>& trace, double target, double tolerance);

// Enable-to-settled time: the index from settled_index times cycle_us, or the whole trace's length
// when the trace never stays within tolerance (settled then reads false).
double settle_time_us(const std::vector<double>& trace, double target, double tolerance, double cycle_us,
                      bool* settled);

// Lock flag transitions, one call a reference cycle: a loss is a fall of the flag, a relock a rise
// after a loss. The first rise of a run is its lock, not a relock.
class LockEvents {
 public:
  void add(bool locked);
  long losses() const { return losses_; }
  long relocks() const { return relocks_; }
  bool locked() const { return locked_; }

 private:
  bool locked_ = false, lost_ = false;
  long losses_ = 0, relocks_ = 0;
};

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

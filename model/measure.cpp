#include "measure.h"

#include <algorithm>
#include <cmath>

namespace paced {

namespace {

void fft(std::vector<std::complex<double>>& data) {
  const size_t n = data.size();
  for (size_t i = 1, j = 0; i < n; i++) {
    size_t bit = n >> 1;
    for (; j & bit; bit >>= 1) j ^= bit;
    j ^= bit;
    if (i < j) std::swap(data[i], data[j]);
  }
  for (size_t length = 2; length <= n; length <<= 1) {
    const std::complex<double> turn = std::polar(1.0, -2 * M_PI / double(length));
    for (size_t start = 0; start < n; start += length) {
      std::complex<double> w = 1;
      for (size_t k = 0; k < length / 2; k++) {
        const std::complex<double> even = data[start + k];
        const std::complex<double> odd = data[start + k + length / 2] * w;
        data[start + k] = even + odd;
        data[start + k + length / 2] = even - odd;
        w *= turn;
      }
    }
  }
}

}  // namespace

Spectra welch(const std::vector<double>& x, const std::vector<double>& y, double sample_hz, size_t segment) {
  if (segment < 16 || (segment & (segment - 1))) throw MeasureError("segment length must be a power of two");
  if (x.size() != y.size()) throw MeasureError("the two records differ in length");
  if (x.size() < segment) throw MeasureError("record shorter than one segment");
  for (size_t i = 0; i < x.size(); i++)
    if (!std::isfinite(x[i]) || !std::isfinite(y[i])) throw MeasureError("record holds a value that is not finite");

  std::vector<double> window(segment);
  double power = 0;
  for (size_t i = 0; i < segment; i++) {
    window[i] = 0.5 - 0.5 * std::cos(2 * M_PI * double(i) / double(segment));
    power += window[i] * window[i];
  }
  const size_t bins = segment / 2 + 1;
  Spectra out;
  out.xx.assign(bins, 0);
  out.yy.assign(bins, 0);
  out.xy.assign(bins, 0);
  for (size_t k = 0; k < bins; k++) out.hz.push_back(double(k) * sample_hz / double(segment));

  std::vector<std::complex<double>> fx(segment), fy(segment);
  for (size_t start = 0; start + segment <= x.size(); start += segment / 2) {
    double mean_x = 0, mean_y = 0;
    for (size_t i = 0; i < segment; i++) {
      mean_x += x[start + i];
      mean_y += y[start + i];
    }
    mean_x /= double(segment);
    mean_y /= double(segment);
    for (size_t i = 0; i < segment; i++) {
      fx[i] = (x[start + i] - mean_x) * window[i];
      fy[i] = (y[start + i] - mean_y) * window[i];
    }
    fft(fx);
    fft(fy);
    for (size_t k = 0; k < bins; k++) {
      out.xx[k] += std::norm(fx[k]);
      out.yy[k] += std::norm(fy[k]);
      out.xy[k] += std::conj(fx[k]) * fy[k];
    }
    out.segments++;
  }
  const double scale = 1 / (out.segments * sample_hz * power);
  for (size_t k = 0; k < bins; k++) {
    const double side = (k == 0 || k == bins - 1) ? 1 : 2;
    out.xx[k] *= side * scale;
    out.yy[k] *= side * scale;
    out.xy[k] *= side * scale;
  }
  return out;
}

double bandwidth_hz(const Spectra& spectra) {
  const size_t bins = spectra.hz.size();
  if (bins < 16) throw MeasureError("too few bins for a bandwidth");
  // |Sxy|^2 averaged over K segments carries (Sxx Syy - |Sxy|^2) / K of the output's own noise,
  // which would lift |H|^2 and the crossing with it, so that share is taken off.
  if (spectra.segments < 8) throw MeasureError("fewer than eight segments for a bandwidth");
  std::vector<double> gain(bins, 0);
  for (size_t k = 1; k < bins; k++) {
    if (!(spectra.xx[k] > 0)) throw MeasureError("no input power at " + std::to_string(spectra.hz[k]) + " Hz");
    const double cross = std::norm(spectra.xy[k]);
    const double noise = (spectra.xx[k] * spectra.yy[k] - cross) / spectra.segments;
    gain[k] = (cross - noise) / (spectra.xx[k] * spectra.xx[k]);
  }

  // the loop must track the input near DC: H of the lowest bins about +1
  std::complex<double> low = 0;
  for (size_t k = 1; k <= 4; k++) low += spectra.xy[k] / spectra.xx[k];
  low /= 4.0;
  if (!(low.real() > 0.7 && low.real() < 1.3))
    throw NoTracking("the transfer at the lowest bins is " + std::to_string(low.real()) +
                       ", not near +1 (no tracking or a swapped sign)");

  // |H|^2 averaged over nine bins, so that one noisy bin neither makes nor hides the crossing;
  // the first fall under one half going up in frequency is the -3 dB point
  std::vector<double> smooth(bins, 0);
  for (size_t k = 1; k < bins; k++) {
    double sum = 0;
    int count = 0;
    for (size_t j = std::max<size_t>(1, k - std::min<size_t>(k, 4)); j <= std::min(bins - 1, k + 4); j++) {
      sum += gain[j];
      count++;
    }
    smooth[k] = sum / count;
  }
  for (size_t k = 2; k < bins; k++) {
    if (smooth[k] < 0.5) {
      const double fraction = (smooth[k - 1] - 0.5) / (smooth[k - 1] - smooth[k]);
      return spectra.hz[k - 1] + fraction * (spectra.hz[k] - spectra.hz[k - 1]);
    }
  }
  throw NoCrossing("the transfer never falls 3 dB below its low-frequency value");
}

BandwidthFigure bandwidth_figure(const Spectra& spectra) {
  try {
    return {bandwidth_hz(spectra), ""};
  } catch (const NoTracking& error) {
    return {0, std::string(error.what()) + ", printed as 0"};
  } catch (const NoCrossing& error) {
    return {spectra.hz.back(), std::string(error.what()) + ", printed as the top bin's frequency"};
  }
}

namespace {

// correlation of a record with exp(-j 2 pi bin k / L); the phasor is renewed exactly every 4096
// samples so that its rounding does not pile up over millions of steps
std::complex<double> correlate(const std::vector<double>& record, long bin) {
  const double length = double(record.size());
  const std::complex<double> turn = std::polar(1.0, -2 * M_PI * double(bin) / length);
  std::complex<double> sum = 0, phasor = 1;
  for (size_t k = 0; k < record.size(); k++) {
    if (k % 4096 == 0) phasor = std::polar(1.0, -2 * M_PI * std::fmod(double(bin) * double(k), length) / length);
    sum += record[k] * phasor;
    phasor *= turn;
  }
  return sum;
}

constexpr size_t kNoiseSegment = 1024;

}  // namespace

std::vector<TonePoint> tone_transfer(const std::vector<double>& stimulus, const std::vector<double>& output,
                                     double sample_hz, const std::vector<double>& tone_hz) {
  if (stimulus.size() != output.size()) throw MeasureError("stimulus and output differ in length");
  if (stimulus.size() < 8 * kNoiseSegment) throw MeasureError("record shorter than 8192 samples for a lock-in");
  if (tone_hz.empty()) throw MeasureError("no tones to read");
  if (!(sample_hz > 0)) throw MeasureError("sample rate must be positive");
  for (size_t k = 0; k < stimulus.size(); k++)
    if (!std::isfinite(stimulus[k]) || !std::isfinite(output[k])) throw MeasureError("record holds a value that is not finite");

  // each tone on an exact bin, and far enough from DC, the Nyquist frequency and the next tone that
  // the noise beside it is read without it
  const double length = double(stimulus.size());
  const double noise_bin_hz = sample_hz / double(kNoiseSegment);
  std::vector<long> bins;
  for (double hz : tone_hz) {
    const double exact = hz * length / sample_hz;
    const long bin = std::lround(exact);
    if (!(std::fabs(exact - double(bin)) < 1e-6 * exact))
      throw MeasureError("tone at " + std::to_string(hz) + " Hz is not on a bin of the record");
    if (!(hz >= 2 * noise_bin_hz && hz <= sample_hz / 2 - 2 * noise_bin_hz))
      throw MeasureError("tone at " + std::to_string(hz) + " Hz too near DC or the Nyquist frequency");
    bins.push_back(bin);
  }
  for (size_t i = 0; i < tone_hz.size(); i++)
    for (size_t j = i + 1; j < tone_hz.size(); j++)
      if (std::fabs(tone_hz[i] - tone_hz[j]) < 4 * noise_bin_hz) throw MeasureError("two tones closer than four noise bins");

  std::vector<std::complex<double>> inputs;
  double strongest = 0;
  for (long bin : bins) {
    inputs.push_back(correlate(stimulus, bin));
    strongest = std::max(strongest, std::abs(inputs.back()));
  }

  // The output's noise density at a tone is what the stimulus does not explain there, Syy - |Sxy|^2 / Sxx
  // over the three short-segment bins nearest the tone, which thousands of segments make precise.
  const Spectra spectra = welch(stimulus, output, sample_hz, kNoiseSegment);
  std::vector<TonePoint> points;
  for (size_t i = 0; i < bins.size(); i++) {
    // a tone missing from the stimulus means it is not the record that the tones describe
    if (!(strongest > 0) || std::abs(inputs[i]) < 1e-2 * strongest)
      throw MeasureError("no stimulus at " + std::to_string(tone_hz[i]) + " Hz");
    const std::complex<double> transfer = correlate(output, bins[i]) / inputs[i];

    const long nearest = std::lround(tone_hz[i] / noise_bin_hz);
    double density = 0;
    for (long k = nearest - 1; k <= nearest + 1; k++) {
      const double explained = spectra.xx[k] > 0 ? std::norm(spectra.xy[k]) / spectra.xx[k] : 0;
      density += std::max(spectra.yy[k] - explained, 0.0) / 3;
    }
    // a one-sided density S gives the correlation sum a noise of L S fs / 2, half of it along H
    const double error = std::sqrt(length * density * sample_hz / 4) / std::abs(inputs[i]);
    points.push_back({tone_hz[i], transfer, error});
  }
  return points;
}

ToneBandwidth tone_bandwidth(std::vector<TonePoint> points) {
  if (points.size() < 3) throw MeasureError("fewer than three tones for a bandwidth");
  std::sort(points.begin(), points.end(), [](const TonePoint& a, const TonePoint& b) { return a.hz < b.hz; });
  for (const TonePoint& point : points)
    if (!std::isfinite(point.transfer.real()) || !std::isfinite(point.transfer.imag()) || !(point.hz > 0) ||
        !(point.error >= 0))
      throw MeasureError("tone reading that is not finite");

  const std::complex<double> low = points.front().transfer;
  if (!(low.real() > 0.7 && low.real() < 1.3))
    throw NoTracking("the transfer at the lowest tone (" + std::to_string(points.front().hz / 1e6) + " MHz) is " +
                     std::to_string(low.real()) + ", not near +1 (no tracking or a swapped sign)");

  // in dB against log frequency, which follows a loop's roll-off with or without peaking within about
  // 1.5% at tones a factor of 1.41 apart, where |H|^2 itself is 3% off at a 2 dB peak
  const double half = std::log(0.5);
  for (size_t k = 1; k < points.size(); k++) {
    if (!(std::norm(points[k].transfer) < 0.5)) continue;
    const TonePoint& a = points[k - 1];
    const TonePoint& b = points[k];
    const double above = std::log(std::norm(a.transfer));
    const double below = std::log(std::max(std::norm(b.transfer), 1e-12));
    const double span = std::log(b.hz / a.hz);
    const double fraction = (above - half) / (above - below);
    const double hz = a.hz * std::exp(fraction * span);
    // d fraction / d ln|H|^2 at each tone, and d ln|H|^2 = 2 d|H| / |H|
    const double slope_a = (half - below) / ((above - below) * (above - below));
    const double slope_b = (above - half) / ((above - below) * (above - below));
    const double spread_a = slope_a * 2 * a.error / std::abs(a.transfer);
    const double spread_b = slope_b * 2 * b.error / std::max(std::abs(b.transfer), 1e-6);
    return {hz, hz * span * std::hypot(spread_a, spread_b)};
  }
  throw NoCrossing("the transfer never falls 3 dB below its low-frequency value up to the highest tone");
}

BandwidthFigure tone_bandwidth_figure(const std::vector<TonePoint>& points) {
  try {
    const ToneBandwidth bandwidth = tone_bandwidth(points);
    return {bandwidth.hz, "", bandwidth.error_hz};
  } catch (const NoTracking& error) {
    return {0, std::string(error.what()) + ", printed as 0"};
  } catch (const NoCrossing& error) {
    double highest = 0;
    for (const TonePoint& point : points) highest = std::max(highest, point.hz);
    return {highest, std::string(error.what()) + ", printed as the highest tone's frequency"};
  }
}

size_t settled_index(const std::vector<double>& trace, double target, double tolerance) {
  if (trace.empty()) throw MeasureError("empty trace");
  if (!(target > 0) || !(tolerance > 0)) throw MeasureError("settling target and tolerance must be positive");
  size_t from = trace.size();
  for (size_t i = trace.size(); i-- > 0;) {
    if (!(std::fabs(trace[i] / target - 1) <= tolerance)) break;
    from = i;
  }
  return from;
}

double settle_time_us(const std::vector<double>& trace, double target, double tolerance, double cycle_us,
                      bool* settled) {
  if (!(cycle_us > 0)) throw MeasureError("cycle length must be positive");
  const size_t index = settled_index(trace, target, tolerance);
  *settled = index < trace.size();
  return double(index) * cycle_us;
}

void LockEvents::add(bool locked) {
  if (locked_ && !locked) {
    losses_++;
    lost_ = true;
  } else if (!locked_ && locked && lost_) {
    relocks_++;
  }
  locked_ = locked;
}

double density_at_zero(const std::vector<double>& samples, double width) {
  if (samples.empty()) throw MeasureError("no samples for a density");
  if (!(width > 0)) throw MeasureError("density window must be positive");
  size_t inside = 0;
  for (double x : samples) {
    if (!std::isfinite(x)) throw MeasureError("sample that is not finite");
    if (std::fabs(x) < width / 2) inside++;
  }
  if (inside < 100) throw MeasureError("fewer than 100 samples near zero");
  return double(inside) / (double(samples.size()) * width);
}

double rms(const std::vector<double>& samples) {
  if (samples.empty()) throw MeasureError("no samples for an rms");
  double sum = 0;
  for (double x : samples) sum += x * x;
  return std::sqrt(sum / double(samples.size()));
}

double integrated_rms(const std::vector<double>& hz, const std::vector<double>& density, double low_hz,
                      double high_hz) {
  if (hz.size() != density.size() || hz.size() < 2) throw MeasureError("density and frequencies differ or are empty");
  if (!(low_hz < high_hz) || low_hz < hz.front() || high_hz > hz.back() * (1 + 1e-9))
    throw MeasureError("integration band outside the spectrum");
  double sum = 0;
  for (size_t k = 1; k < hz.size(); k++) {
    const double a = std::max(hz[k - 1], low_hz), b = std::min(hz[k], high_hz);
    if (b <= a) continue;
    const double span = hz[k] - hz[k - 1];
    const double at_a = density[k - 1] + (density[k] - density[k - 1]) * (a - hz[k - 1]) / span;
    const double at_b = density[k - 1] + (density[k] - density[k - 1]) * (b - hz[k - 1]) / span;
    sum += 0.5 * (at_a + at_b) * (b - a);
  }
  return std::sqrt(sum);
}

double worst_magnitude(const std::vector<double>& values) {
  if (values.empty()) throw MeasureError("no values to pick the worst from");
  double worst = values.front();
  for (double x : values) {
    if (!std::isfinite(x)) throw MeasureError("value that is not finite");
    if (std::fabs(x) > std::fabs(worst)) worst = x;
  }
  return worst;
}

double largest(const std::vector<double>& values) {
  if (values.empty()) throw MeasureError("no values to pick the largest from");
  double most = values.front();
  for (double x : values) {
    if (std::isnan(x)) throw MeasureError("value that is not a number");
    most = std::max(most, x);
  }
  return most;
}

}  // namespace paced

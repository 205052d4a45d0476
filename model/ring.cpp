#include "ring.h"

#include <algorithm>
#include <cmath>
#include <string>

namespace paced {

namespace {

// Knot slopes of the shape-preserving cubic through (x, y) (Fritsch and Butland's weighted harmonic
// mean of the two secants; zero where they differ in sign; three-point ends kept to the end secant's
// sign and within three times it). The slope is continuous through every knot, so the loop's gain
// does not jump where its lock code crosses a grid point, as it did with the chords (a tuning curve
// bent by 8% between two segments gave the plant a step of 8% in gain at code 128).
std::vector<double> knot_slopes(const std::vector<double>& x, const std::vector<double>& y) {
  const size_t n = x.size();
  std::vector<double> h(n - 1), secant(n - 1), d(n, 0.0);
  for (size_t k = 0; k + 1 < n; k++) {
    h[k] = x[k + 1] - x[k];
    secant[k] = (y[k + 1] - y[k]) / h[k];
  }
  if (n == 2) return {secant[0], secant[0]};
  for (size_t k = 1; k + 1 < n; k++) {
    if (secant[k - 1] * secant[k] <= 0) continue;
    const double w1 = 2 * h[k] + h[k - 1], w2 = h[k] + 2 * h[k - 1];
    d[k] = (w1 + w2) / (w1 / secant[k - 1] + w2 / secant[k]);
  }
  auto end = [](double h0, double h1, double s0, double s1) {
    double slope = ((2 * h0 + h1) * s0 - h0 * s1) / (h0 + h1);
    if (slope * s0 <= 0) return 0.0;
    if (s0 * s1 <= 0 && std::fabs(slope) > 3 * std::fabs(s0)) return 3 * s0;
    return slope;
  };
  d[0] = end(h[0], h[1], secant[0], secant[1]);
  d[n - 1] = end(h[n - 2], h[n - 3], secant[n - 2], secant[n - 3]);
  return d;
}

// Cubic Hermite on the knots' values and slopes; beyond the grid's ends, the line of the end slope.
double interpolate(const std::vector<double>& x, const std::vector<double>& y, const std::vector<double>& d,
                   double at, double* slope) {
  const size_t n = x.size();
  if (at <= x[0] || at >= x[n - 1]) {
    const size_t k = at <= x[0] ? 0 : n - 1;
    if (slope) *slope = d[k];
    return y[k] + d[k] * (at - x[k]);
  }
  const size_t upper = std::upper_bound(x.begin(), x.end(), at) - x.begin();
  const size_t lower = upper - 1;
  const double h = x[upper] - x[lower], t = (at - x[lower]) / h;
  const double t2 = t * t, t3 = t2 * t;
  // Hermite basis on [0, 1]: values at the two knots, then slopes scaled by h
  const double h00 = 2 * t3 - 3 * t2 + 1, h10 = t3 - 2 * t2 + t, h01 = -2 * t3 + 3 * t2, h11 = t3 - t2;
  if (slope) {
    const double g00 = (6 * t2 - 6 * t) / h, g10 = 3 * t2 - 4 * t + 1, g01 = (-6 * t2 + 6 * t) / h, g11 = 3 * t2 - 2 * t;
    *slope = g00 * y[lower] + g10 * d[lower] + g01 * y[upper] + g11 * d[upper];
  }
  return h00 * y[lower] + h10 * h * d[lower] + h01 * y[upper] + h11 * h * d[upper];
}

}  // namespace

BandCurve::BandCurve(const SupplyTables& tables, int band) : vctrl_(tables.ring_vctrl_v) {
  if (band < 0 || band > 31) throw BlocksError("band " + std::to_string(band) + " is outside 0 to 31");
  auto measured = tables.ring_mhz.find(band);
  if (measured != tables.ring_mhz.end()) {
    for (double mhz : measured->second) hz_.push_back(mhz * 1e6);
    slope_ = knot_slopes(vctrl_, hz_);
    return;
  }
  if (tables.ring_mhz.size() < 2)
    throw BlocksError("band " + std::to_string(band) + " was not measured and one measured band predicts no other");

  // two nearest measured bands
  std::vector<int> bands;
  for (const auto& entry : tables.ring_mhz) bands.push_back(entry.first);
  std::sort(bands.begin(), bands.end(), [band](int a, int b) {
    return std::abs(a - band) < std::abs(b - band) || (std::abs(a - band) == std::abs(b - band) && a < b);
  });
  const int first = bands[0], second = bands[1];
  const auto& f1 = tables.ring_mhz.at(first);
  const auto& f2 = tables.ring_mhz.at(second);
  const double weight = double(band - first) / double(second - first);
  for (size_t i = 0; i < vctrl_.size(); i++) {
    const double period = (1 - weight) / f1[i] + weight / f2[i];
    if (!(period > 0)) throw BlocksError("band " + std::to_string(band) + ": predicted period is not positive");
    hz_.push_back(1e6 / period);
  }
  slope_ = knot_slopes(vctrl_, hz_);
}

double BandCurve::hz(double vctrl, double* slope) const {
  return std::max(interpolate(vctrl_, hz_, slope_, vctrl, slope), 1e6);
}

Ring::Ring(const Blocks& blocks, int band) : band_(band), nominal_(blocks.nominal, band) {
  if (!blocks.has_supply2) return;
  const auto& measured = blocks.supply2.ring_mhz;
  if (measured.size() == 1 && !measured.count(band)) {
    const int only = measured.begin()->first;
    supply2_.emplace_back(blocks.supply2, only);
    measured_nominal_.emplace_back(blocks.nominal, only);
  } else {
    supply2_.emplace_back(blocks.supply2, band);
  }
}

double Ring::supply2_hz(double vctrl, double* slope) const {
  const double f2 = supply2_[0].hz(vctrl, slope);
  if (measured_nominal_.empty()) return f2;
  double own_slope = 0, reference_slope = 0;
  const double own = nominal_.hz(vctrl, &own_slope);
  const double reference = measured_nominal_[0].hz(vctrl, &reference_slope);
  const double ratio = f2 / reference;
  *slope = own_slope * ratio + own * (*slope * reference - f2 * reference_slope) / (reference * reference);
  return own * ratio;
}

double Ring::hz(double vctrl, double* slope) const {
  if (fraction_ == 0 || supply2_.empty()) return nominal_.hz(vctrl, slope);
  double slope1 = 0, slope2 = 0, unused = 0;
  if (!slope) slope = &unused;
  const double f1 = nominal_.hz(vctrl, &slope1);
  const double f2 = supply2_hz(vctrl, &slope2);
  *slope = slope1 + fraction_ * (slope2 - slope1);
  return f1 + fraction_ * (f2 - f1);
}

}  // namespace paced

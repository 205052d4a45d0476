#include "ring.h"

#include <algorithm>
#include <cmath>
#include <string>

namespace paced {

namespace {

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at, double* slope) {
  size_t upper = std::upper_bound(x.begin(), x.end(), at) - x.begin();
  upper = std::clamp<size_t>(upper, 1, x.size() - 1);
  const size_t lower = upper - 1;
  const double gradient = (y[upper] - y[lower]) / (x[upper] - x[lower]);
  if (slope) *slope = gradient;
  return y[lower] + gradient * (at - x[lower]);
}

}  // namespace

BandCurve::BandCurve(const SupplyTables& tables, int band) : vctrl_(tables.ring_vctrl_v) {
  if (band < 0 || band > 31) throw BlocksError("band " + std::to_string(band) + " is outside 0 to 31");
  auto measured = tables.ring_mhz.find(band);
  if (measured != tables.ring_mhz.end()) {
    for (double mhz : measured->second) hz_.push_back(mhz * 1e6);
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
}

double BandCurve::hz(double vctrl, double* slope) const {
  return std::max(interpolate(vctrl_, hz_, vctrl, slope), 1e6);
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

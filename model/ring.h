// Ring with its V-to-I and bank: frequency from band and vctrl on the measured grid
#pragma once

#include <vector>

#include "blocks.h"

namespace paced {

// One band's frequency on the grid of one supply. A band that was not measured is predicted from
// the two nearest measured bands, with the period linear in the switched capacitance (31 - band).
class BandCurve {
 public:
  BandCurve(const SupplyTables& tables, int band);

  // frequency (Hz) and its slope (Hz/V) at vctrl: a shape-preserving cubic through the grid, whose
  // slope is continuous; linear beyond the grid's ends
  double hz(double vctrl, double* slope = nullptr) const;

 private:
  std::vector<double> vctrl_, hz_, slope_;
};

class Ring {
 public:
  Ring(const Blocks& blocks, int band);

  // supply as a fraction from the nominal tables (0) to the second supply's (1)
  void set_supply_fraction(double fraction) { fraction_ = fraction; }

  double hz(double vctrl, double* slope) const;

  int band() const { return band_; }

 private:
  double supply2_hz(double vctrl, double* slope) const;

  int band_;
  BandCurve nominal_;
  // The second supply's curve. Tables that hold one band alone give every other band as the
  // nominal curve times the ratio of the two tables in that band, at each vctrl.
  std::vector<BandCurve> supply2_;
  std::vector<BandCurve> measured_nominal_;
  double fraction_ = 0;
};

}  // namespace paced

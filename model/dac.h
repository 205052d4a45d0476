// Tuning DAC: vctrl at the filter's input from the code, read from the table that bench model measured
#pragma once

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <vector>

#include "blocks.h"

namespace paced {

class Dac {
 public:
  // The single-bit levels are never summed into a transfer, because bits measured near code 0 put a
  // false step at 127/128. A file without a table is refused.
  explicit Dac(const SupplyTables& tables) : volts_(tables.dac_table_v) {
    if (volts_.size() != 256) throw BlocksError("the blocks file has no dac_table_v, and the model reads the DAC from it alone");
  }

  double volts(uint8_t code) const { return volts_[code]; }

  // mean vctrl step of one code
  double lsb_v() const { return (volts_[255] - volts_[0]) / 255; }

  // fractional code at a vctrl, linear between codes and clamped to the table
  double code_at(double vctrl) const {
    if (vctrl <= volts_.front()) return 0;
    if (vctrl >= volts_.back()) return 255;
    const size_t upper = std::upper_bound(volts_.begin(), volts_.end(), vctrl) - volts_.begin();
    return double(upper - 1) + (vctrl - volts_[upper - 1]) / (volts_[upper] - volts_[upper - 1]);
  }

  // step from the code below a fractional code to the one above it (V)
  double step_v(double code) const {
    const int lower = std::clamp(int(std::floor(code)), 0, 254);
    return volts_[lower + 1] - volts_[lower];
  }

 private:
  std::vector<double> volts_;
};

}  // namespace paced

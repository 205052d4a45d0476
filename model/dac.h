// Tuning DAC: vctrl at the filter's input from the code, by superposition of the bits
#pragma once

#include <cstdint>

#include "blocks.h"

namespace paced {

class Dac {
 public:
  explicit Dac(const SupplyTables& tables) : zero_v_(tables.dac_zero_v) {
    for (int bit = 0; bit < 8; bit++) bit_v_[bit] = tables.dac_bit_v[bit];
  }

  double volts(uint8_t code) const {
    double v = zero_v_;
    for (int bit = 0; bit < 8; bit++)
      if (code >> bit & 1) v += bit_v_[bit];
    return v;
  }

  // mean vctrl step of one code
  double lsb_v() const {
    double full = 0;
    for (double step : bit_v_) full += step;
    return full / 255;
  }

 private:
  double zero_v_;
  double bit_v_[8];
};

}  // namespace paced

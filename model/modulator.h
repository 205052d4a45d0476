// Bit-true model of dsm: second-order error feedback around a truncating quantizer,
// code = word + (1 - z^-1)^2 eps and s = (1 - z^-1) eps, with eps minus the dropped remainder
#pragma once

#include <cstdint>

namespace paced {

class Modulator {
 public:
  void reset() { *this = Modulator(); }

  // step 0: 1 code, 1 and 3: 2 codes, 2: 4 codes
  void clock(uint32_t word, int step) {
    const uint32_t mask = step == 0 ? 0x0FFFF : (step == 2 ? 0x3FFFF : 0x1FFFF);
    const uint32_t target = (word + 2 * remainder_1_ - remainder_2_) & 0xFFFFFFF;  // 28 bits

    if (target >> 27)
      code_ = 0;
    else if ((target >> 24) & 7)
      code_ = 255;
    else
      code_ = uint8_t((target >> 16) & ~(mask >> 16));
    remainder_2_ = remainder_1_;
    remainder_1_ = target & mask;
  }

  uint8_t code() const { return code_; }
  int32_t s() const { return int32_t(remainder_2_) - int32_t(remainder_1_); }  // signed 8.16

 private:
  uint32_t remainder_1_ = 0, remainder_2_ = 0;
  uint8_t code_ = 0;
};

}  // namespace paced

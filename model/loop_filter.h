// Bit-true model of loop_filter: PI on the detector sign, normalised by 1/g
#pragma once

#include <cstdint>

namespace paced {

class LoopFilter {
 public:
  void reset() { *this = LoopFilter(); }

  // One rising edge. The word is combinational in the logic, so it is returned for the modulator
  // that registers it at this same edge; the integral is the register after the edge.
  uint32_t clock(bool early, bool load, uint32_t preset, uint16_t beta, uint16_t alpha,
                 uint16_t g_inv) {
    const uint32_t integral_next = load ? preset : step(integral_, alpha_step_, early);
    const uint32_t word = load ? preset : step(integral_, word_step_, early);

    // alpha/g and (alpha + beta)/g from a 16-cycle serial product: the operands are sampled at
    // slot 0 and their product is taken up at the next slot 0
    if (slot_ == 0) {
      alpha_step_ = (uint32_t(alpha_held_) * g_inv_held_) >> 12;
      word_step_ = alpha_step_ + ((uint32_t(beta_held_) * g_inv_held_) >> 12);
      beta_held_ = beta;
      alpha_held_ = alpha;
      g_inv_held_ = g_inv;
    }
    slot_ = (slot_ + 1) & 15;

    integral_ = integral_next;
    return word;
  }

  uint32_t integral() const { return integral_; }

 private:
  // one step up (late) or down (early), saturated to the 8.16 range
  static uint32_t step(uint32_t from, uint32_t size, bool early) {
    if (early) return from > size ? from - size : 0;
    return from + size > 0xFFFFFF ? 0xFFFFFF : from + size;
  }

  int slot_ = 0;
  uint16_t beta_held_ = 0, alpha_held_ = 0, g_inv_held_ = 0;
  uint32_t alpha_step_ = 0, word_step_ = 0;
  uint32_t integral_ = 0;
};

}  // namespace paced

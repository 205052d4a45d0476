// Divider: one output edge every N ring edges, later than the ring edge by its own delay
#pragma once

namespace paced {

class Divider {
 public:
  void set_ratio(int n) { ratio_ = n; }
  void set_delay_ps(double delay) { delay_s_ = delay * 1e-12; }
  // every M reference cycles the next count takes one ring edge more (0: never)
  void set_swallow(long every_cycles) { swallow_every_ = every_cycles; }

  // ring cycles to the next output edge, counted from the edge just given
  int count_after_edge(long reference_cycle) {
    if (swallow_every_ > 0 && reference_cycle / swallow_every_ != swallowed_at_) {
      swallowed_at_ = reference_cycle / swallow_every_;
      return ratio_ + 1;
    }
    return ratio_;
  }

  int ratio() const { return ratio_; }
  double delay_s() const { return delay_s_; }

 private:
  int ratio_ = 16;
  double delay_s_ = 0;
  long swallow_every_ = 0;
  long swallowed_at_ = 0;
};

}  // namespace paced

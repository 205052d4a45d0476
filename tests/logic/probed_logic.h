// pll_ctrl with eight taps, with the inside views that the bench needs beyond the model's own
#pragma once

#include <memory>

#include "logic.h"

namespace logicbench {

class ProbedLogic : public paced::Logic {
 public:
  virtual uint32_t word_step() const = 0;  // (beta + alpha)/g, 8.16 codes, after the gear
  virtual uint16_t g_inverse() const = 0;  // 4.12
  virtual bool failed() const = 0;
};

// the logic and a view of it that stays valid while the model owns the logic
struct Probed {
  std::unique_ptr<paced::Logic> logic;
  ProbedLogic* view;
};

Probed make_probed_logic();

}  // namespace logicbench

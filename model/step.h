// The transistor settling run's condition: pll_core with presets, no estimator, no noise, a reference step
#pragma once

#include <cstdint>
#include <string>

#include "blocks.h"

namespace paced {

struct StepSettings {
  int band = 0;
  double preset_code = 0;
  int divide_ratio = 20;
  double step_ps = 100;
  long step_cycle = 25;
  long cycles = 135;
  uint16_t beta = 7864, alpha = 246, g_preset = 4096;
  int quantizer = 0;
};

// writes cycle,phase_error_ps and returns the largest |phase error| over the last 40 cycles (ps)
double step_response(const Blocks& blocks, const StepSettings& settings, const std::string& csv_path);

}  // namespace paced

#include "step.h"

#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "pll.h"

namespace paced {

// Reset is released on the falling edge of reference cycle 2, as in the transistor loop's deck.
constexpr long kReleaseCycle = 2;
constexpr int kHoldCycles = 40;

double step_response(const Blocks& blocks, const StepSettings& settings, const std::string& csv_path) {
  if (settings.cycles < settings.step_cycle + kHoldCycles)
    throw std::runtime_error("the run must hold at least 40 cycles after the step");
  CoreSettings core;
  core.band = settings.band;
  core.preset_code = settings.preset_code;
  core.beta = settings.beta;
  core.alpha = settings.alpha;
  core.g_preset = settings.g_preset;
  core.step = settings.quantizer;
  core.divide_ratio = settings.divide_ratio;

  PllOptions options;
  options.device_noise = false;
  options.band = settings.band;
  options.start_code = std::floor(settings.preset_code);
  Pll pll(blocks, make_core_logic(core), options);
  pll.set_reference_step(settings.step_cycle, settings.step_ps);

  std::FILE* csv = std::fopen(csv_path.c_str(), "w");
  if (!csv) throw std::runtime_error("cannot write " + csv_path);
  std::fprintf(csv, "cycle,phase_error_ps\n");
  std::vector<double> errors;
  pll.on_cycle = [&](const CycleView& view) {
    std::fprintf(csv, "%ld,%.4f\n", view.cycle, view.phase_error_s * 1e12);
    errors.push_back(view.phase_error_s * 1e12);
  };
  pll.run(kReleaseCycle);
  pll.set_reset(false);
  pll.run(settings.cycles - kReleaseCycle);
  if (std::fclose(csv) != 0) throw std::runtime_error("cannot write " + csv_path);

  double worst = 0;
  for (size_t i = errors.size() - kHoldCycles; i < errors.size(); i++) worst = std::fmax(worst, std::fabs(errors[i]));
  return worst;
}

}  // namespace paced

#include "loop.h"

#include <cmath>

namespace paced {

Loop::Loop(const LoopSettings& settings, Estimator& estimator)
    : settings_(settings),
      estimator_(estimator),
      rc_(settings.pole1_hz, settings.pole2_hz),
      random_(settings.seed) {
  rc_.settle(settings.lock_code);
}

void Loop::cycle() {
  const double period = 1.0 / settings_.reference_hz;

  // detector at reference edge k
  const double reference_jitter = settings_.reference_jitter_ps * gaussian_(random_);
  const double detector_noise = settings_.detector_jitter_ps * gaussian_(random_);
  detector_input_ps_ = phase_error_ps_ - reference_jitter + detector_noise;
  reference_jitter_ps_ = reference_jitter;
  output_phase_ps_ = phase_error_ps_;
  const bool sampled_early = detector_input_ps_ < 0;

  // logic at edge k, on the bit sampled at edge k - 1; the code reads the preset until it is loaded
  const uint32_t preset = loading_ ? uint32_t(std::lround(settings_.lock_code * 65536)) : 0;
  const uint8_t held_code = loading_ ? uint8_t(preset >> 16) : modulator_.code();
  const EstimatorInputs inputs{early_, held_code, filter_.integral(), modulator_.s()};
  const uint32_t word = filter_.clock(early_, loading_, preset, settings_.beta, settings_.alpha,
                                      estimator_.g_inv());
  modulator_.clock(word, settings_.step);
  estimator_.clock(inputs);
  for (Estimator* observer : observers_) observer->clock(inputs);
  loading_ = false;

  // The DAC takes the new code on the falling edge, so the old one drives the filter for half a cycle.
  const double code_area = rc_.hold(held_code, period / 2) + rc_.hold(modulator_.code(), period / 2);

  // Ring: each code above the lock code shortens the divided period by N * KT.
  phase_error_ps_ += settings_.nkt_ps * (settings_.lock_code * period - code_area) / period;
  phase_error_ps_ += settings_.ring_jitter_ps * gaussian_(random_);

  early_ = sampled_early;
  cycles_++;
}

}  // namespace paced

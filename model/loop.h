// Discrete-time bang-bang PLL at one reference cycle a step, around a gain estimator
#pragma once

#include <cstdint>
#include <random>
#include <vector>

#include "estimator.h"
#include "loop_filter.h"
#include "modulator.h"
#include "rc_filter.h"

namespace paced {

struct LoopSettings {
  double reference_hz = 50e6;
  int divide_ratio = 20;
  double nkt_ps = 25.0;  // divided period change for one DAC code (N * KT)
  double pole1_hz = 8e6;
  double pole2_hz = 16e6;
  double reference_jitter_ps = 2.0;  // rms, white, on the reference edge
  double detector_jitter_ps = 1.0;   // rms, white, at the detector input
  double ring_jitter_ps = 1.5;       // rms per reference cycle, accumulating in the ring's phase
  double lock_code = 100.37;         // DAC code at which the ring runs at N * fref
  uint16_t beta = 7864;              // 0.12 in 0.16
  uint16_t alpha = 246;              // beta / 32
  int step = 0;                      // quantizer step: 0 is 1 code
  uint64_t seed = 1;
};

class Loop {
 public:
  // The loop starts in lock: integral at the lock code, filter settled, no phase error.
  Loop(const LoopSettings& settings, Estimator& estimator);

  // Estimators that see the same inputs as the one that normalises the loop
  void watch(Estimator& observer) { observers_.push_back(&observer); }

  void cycle();

  // Drifts and steps applied by a test between cycles
  void set_lock_code(double code) { settings_.lock_code = code; }
  void set_nkt_ps(double nkt) { settings_.nkt_ps = nkt; }

  const LoopSettings& settings() const { return settings_; }
  uint64_t cycles() const { return cycles_; }
  double detector_input_ps() const { return detector_input_ps_; }  // divider edge less reference edge
  double reference_jitter_ps() const { return reference_jitter_ps_; }  // reference edge less its ideal time
  double output_phase_ps() const { return output_phase_ps_; }          // divider edge less the ideal reference edge
  uint8_t code() const { return modulator_.code(); }
  uint32_t integral() const { return filter_.integral(); }

 private:
  LoopSettings settings_;
  Estimator& estimator_;
  std::vector<Estimator*> observers_;

  LoopFilter filter_;
  Modulator modulator_;
  RcFilter rc_;
  std::mt19937_64 random_;
  std::normal_distribution<double> gaussian_{0.0, 1.0};

  double phase_error_ps_ = 0;  // divider edge less ideal reference edge
  double detector_input_ps_ = 0;
  double reference_jitter_ps_ = 0, output_phase_ps_ = 0;
  bool early_ = false;         // detector bit retimed for the next rising edge
  bool loading_ = true;
  uint64_t cycles_ = 0;
};

}  // namespace paced

// One model run of pll_ctrl under the register bus, with the records that the rows measure
#pragma once

#include <memory>
#include <vector>

#include "blocks.h"
#include "measure.h"
#include "pll.h"

namespace paced {

struct RunSettings {
  int taps = 8;
  bool rc_filter = true;
  double reference_jitter_ps = 2;
  bool device_noise = true;
  uint64_t seed = 1;
  int quantizer = -1;     // the control register's step field, -1 for its reset value
  int divide_ratio = 16;
  double ring_start_phase = 0;  // the divider's first count already run at the ring's start, 0 to 1
  bool separate_sources = false;
  bool track_dither = true;
};

// what a recording window holds, one entry a reference cycle
struct Record {
  std::vector<double> reference_ps, output_ps, detector_ps, dither_ps, detector_noise_ps, g, s_codes, nkt_ps, code;
  long unlocked = 0;  // cycles without the lock flag
  std::vector<std::vector<double>> sources_hz;
  void clear() { *this = Record(); }
};

class Experiment {
 public:
  Experiment(const Blocks& blocks, const RunSettings& settings);

  // reset release to the lock flag in us, with the estimator held off; limit_us when the flag has not
  // risen by then (start_locked() reads false), and the run goes on from there
  double start(double limit_us);
  bool start_locked() const { return start_locked_; }

  // lock losses and relocks from reset on, every cycle counted whether recorded or not
  const LockEvents& lock_events() const { return lock_events_; }

  void enable_estimator(bool on);
  void set_freeze(bool on);
  void set_g_preset(double g);
  void run(long cycles, bool record);
  int quantizer() const { return settings_.quantizer; }

  Pll& pll() { return *pll_; }
  Record& record() { return record_; }
  const RunSettings& settings() const { return settings_; }

  // G = N*KT * 2 p(0) over the recorded detector inputs, with N*KT the mean over the record of the
  // model's ring where it runs; and the Gaussian form sqrt(2/pi)/sigma
  double kbpd_per_ps() const;
  double kbpd_gaussian_per_ps() const;
  double nkt_ps() const;
  double loop_gain() const;
  // G with N*KT of the blocks file's lock point, which the rows used before
  double loop_gain_at_target() const;
  // slope of the detector's sign against the modulator's own share of its input
  double kbpd_dither_slope_per_ps() const;

 private:
  uint16_t control(bool estimator) const;

  const Blocks& blocks_;
  RunSettings settings_;
  std::unique_ptr<Pll> pll_;
  Record record_;
  bool recording_ = false;
  bool estimator_ = false, freeze_ = false;
  bool start_locked_ = false;
  LockEvents lock_events_;
};

}  // namespace paced

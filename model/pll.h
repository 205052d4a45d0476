// The loop: Verilated logic, DAC, RC filter, ring, divider, detector and reference, advanced edge by edge.
//
// Logic-bench use: Pll pll(read_blocks(path), make_control_logic(8), PllOptions{}) holds reset; call
// pll.run(2), pll.set_reset(false) (released on the next falling edge), then pll.run(cycles).
// bus_write(address, value) takes one reference cycle, bus_read(address) one and returns the
// registered read data. The set_..., ramp_supply, drift_lock_code, force_detector and swallow_every
// hooks change a test condition from the next cycle on; on_cycle sees every reference cycle, and
// logic() reads lock, band, code and g directly. Times are in seconds, phases in seconds of the
// divided period.
#pragma once

#include <deque>
#include <functional>
#include <memory>

#include "blocks.h"
#include "dac.h"
#include "detector.h"
#include "divider.h"
#include "logic.h"
#include "noise.h"
#include "rc_filter.h"
#include "reference.h"
#include "ring.h"

namespace paced {

struct PllOptions {
  double reference_hz = 50e6;
  uint64_t seed = 1;
  double reference_jitter_ps = 0;
  bool device_noise = true;     // ring, bias, mirror, DAC and filter sources and the detector's noise
  bool rc_filter = true;        // false: vctrl follows the DAC at once (control runs)
  int band = -1;                // band of the ring when the logic has no band output of its own (-1: logic's)
  double start_code = -1;       // settled filter and a divider edge on reference edge 0 (-1: from code 0)
  bool bias_ready = false;      // the ring runs settled from the start, not from bias_startup_us after bias_en
  double ring_start_phase = 0;  // fraction of the divider's first count already run when the ring starts, 0 to 1
                                // (not with start_code)
  bool separate_sources = false;  // one generator a noise source, for their shares; else one for their sum
  bool track_dither = false;    // follow the modulator's own share of the detector input
};

// what one reference cycle left behind
struct CycleView {
  long cycle;
  double time_s;            // rising reference edge
  double reference_jitter_s;
  double phase_error_s;     // nearest divider edge less the reference edge
  double detector_input_s;  // phase error with the detector's noise, less its offset
  double detector_noise_s;
  bool early;
  uint8_t code;
  double vctrl_v;
  double noise_hz;          // ring frequency noise over the cycle, referred to the ring's frequency
  double dither_s;          // the modulator's share of the detector input (track_dither)
};

class Pll {
 public:
  Pll(const Blocks& blocks, std::unique_ptr<Logic> logic, const PllOptions& options);

  // register bus, one reference cycle a write, one a read
  void bus_write(int address, uint16_t value);
  uint16_t bus_read(int address);

  void run(long cycles);
  void set_reset(bool asserted);  // takes effect at the next falling reference edge

  // test conditions
  void ramp_supply(double to_fraction, double over_s);  // 0: vdd_v's tables, 1: supply2_v's
  void set_nkt_scale(double scale);                     // ring slope around the present vctrl
  void set_frequency_offset(double fraction);
  void set_temperature_scale(double scale);
  void drift_lock_code(double codes, double over_s);    // from now on, linear
  void set_reference_jitter_ps(double rms) { reference_.set_jitter_ps(rms); }
  void force_detector(int value) { detector_.force(value); }  // 0 or 1, -1 to release
  void swallow_every(long cycles) { divider_.set_swallow(cycles); }
  void set_reference_step(long cycle, double step_ps) { reference_.set_step(cycle, step_ps); }

  std::function<void(const CycleView&)> on_cycle;

  Logic& logic() { return *logic_; }
  const Blocks& blocks() const { return blocks_; }
  long cycle() const { return cycle_; }
  double time_s() const { return time_; }
  double supply_fraction() const { return supply_fraction_; }
  double noise_share_hz(size_t source) const { return source_hz_[source]; }
  size_t noise_sources() const { return sources_.size(); }
  double nkt_ps() const;  // N*KT of the ring where it runs now, ps of divided period for the DAC's local step
  const Dac& dac() const { return dac_; }

 private:
  void step_cycle();
  void advance(double until);
  void divider_edge(double ring_edge);
  void follow_dither(double span);
  double dither_shift_s() const;
  void update_conditions();
  double ring_hz(double vctrl, double* slope) const;
  double dac_volts(uint8_t code) const;
  void start_ring(double at);

  Blocks blocks_;
  std::unique_ptr<Logic> logic_;
  PllOptions options_;

  Dac dac_, dac2_;
  RcFilter filter_;
  std::unique_ptr<Ring> ring_;
  Divider divider_;
  Detector detector_;
  Reference reference_;
  std::vector<FrequencyNoise> sources_;
  std::vector<double> source_hz_;
  double noise_fosc_hz_ = 0;

  double time_ = 0;
  long cycle_ = 0;
  double input_v_ = 0;        // filter input
  double remaining_ = 0;      // ring cycles to the next divider edge
  bool running_ = false;
  double ready_at_ = -1;      // ring start time after bias_en
  double bias_on_at_ = -1;    // bias_en's rise, from which the ring follows the start-up table
  bool bias_seen_ = false;
  std::deque<double> edges_;  // divider output edges
  RcFilter dither_filter_;    // code less word, as vctrl, and the ring phase it alone has added
  double dither_input_v_ = 0, dither_area_vs_ = 0;
  double remainders_[3] = {0, 0, 0};
  double noise_hz_ = 0;       // ring frequency noise over this cycle, at noise_fosc
  bool reset_asserted_ = false;
  bool reset_pending_ = false, reset_next_ = false;
  bool early_ = false;

  // conditions
  double supply_fraction_ = 0, supply_from_ = 0, supply_to_ = 0, supply_start_ = 0, supply_over_ = 0;
  double nkt_scale_ = 1, pivot_v_ = 0;
  double frequency_scale_ = 1, offset_ = 0, temperature_ = 1, start_scale_ = 1;
  double drift_codes_ = 0, drift_from_ = 0, drift_to_ = 0, drift_start_ = 0, drift_over_ = 0;
};

}  // namespace paced

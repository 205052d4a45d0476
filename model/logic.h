// The Verilated logic as the analog model sees it
#pragma once

#include <cstdint>
#include <memory>
#include <vector>

namespace paced {

class Logic {
 public:
  virtual ~Logic() = default;

  // pins
  virtual void set_reset(bool asserted) = 0;
  virtual void set_early(bool early) = 0;
  virtual void set_bus(bool enable, bool write, int address, uint16_t data) = 0;
  virtual void clock(bool level) = 0;
  virtual void divider_edge() = 0;

  virtual uint8_t code() const = 0;
  virtual int band() const = 0;
  virtual int divide_ratio() const = 0;
  virtual bool bias_enabled() const = 0;
  virtual bool locked() const = 0;
  virtual bool loss_of_lock() const = 0;
  virtual uint16_t bus_data() const = 0;

  // inside views for the measurements
  virtual uint16_t g() const = 0;                    // 4.12
  virtual std::vector<double> taps() const = 0;      // unclamped, in units of g
  virtual double s_codes() const = 0;                // modulator's s, codes
  virtual double integral_codes() const = 0;
  virtual double remainder_codes() const = 0;        // modulator's newest remainder
  virtual bool converged() const = 0;
  virtual bool failed() const = 0;
  virtual int state() const = 0;                     // sequencer state code
  virtual uint32_t word_step() const = 0;            // (beta + alpha)/g after the gear, 8.16 codes
  virtual uint16_t g_inverse() const = 0;            // 4.12
};

// pll_core alone: presets on pins, the register block stood in for by a few fields.
// Used by the step command, which matches the transistor loop's logic.
struct CoreSettings {
  int band = 16;
  double preset_code = 128;
  uint16_t beta = 7864, alpha = 246, g_preset = 4096;
  int step = 0;
  int divide_ratio = 20;
};

std::unique_ptr<Logic> make_core_logic(const CoreSettings& settings);

// pll_ctrl with eight taps, and its one-tap build
std::unique_ptr<Logic> make_control_logic(int taps);

}  // namespace paced

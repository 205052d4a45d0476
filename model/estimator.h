// Gain estimators seen by the loop: the Verilated gain_lms and the referenced form in C++
#pragma once

#include <cmath>
#include <cstdint>
#include <memory>
#include <vector>

#include "verilated.h"

namespace paced {

// What gain_lms samples at a rising edge: the detector bit and the registers of the same cycle
struct EstimatorInputs {
  bool early;
  uint8_t code;
  uint32_t integral;  // 8.16
  int32_t s;          // signed 8.16
};

class Estimator {
 public:
  virtual ~Estimator() = default;
  virtual void clock(const EstimatorInputs& in) = 0;
  virtual uint16_t g() const = 0;      // 4.12
  virtual uint16_t g_inv() const = 0;  // 4.12
};

// Drives one Verilated build of gain_lms (Model is Vgain_lms8 or Vgain_lms1) and its root for the taps.
template <class Model>
class VerilatedEstimator : public Estimator {
 public:
  explicit VerilatedEstimator(uint16_t g_preset)
      : context_(new VerilatedContext), model_(new Model(context_.get())) {
    model_->g_preset = g_preset;
    model_->rst_n = 0;
    model_->clk = 0;
    model_->eval();
    model_->rst_n = 1;
    model_->eval();
  }
  ~VerilatedEstimator() override { model_->final(); }

  void set_enable(bool on) { model_->enable = on; }
  void set_freeze(bool on) { model_->freeze = on; }
  void set_g_preset(uint16_t value) { model_->g_preset = value; }

  void clock(const EstimatorInputs& in) override {
    model_->early = in.early;
    model_->code = in.code;
    model_->integral = in.integral;
    model_->s = uint32_t(in.s) & 0xFFFFFF;
    model_->clk = 1;
    model_->eval();
    model_->clk = 0;
    model_->eval();
  }

  uint16_t g() const override { return model_->g; }
  uint16_t g_inv() const override { return model_->g_inv; }
  bool converged() const { return model_->converged; }
  bool failed() const { return model_->failed; }

  // Taps as signed integers: 28 bits in the logic, 23 of them fraction
  std::vector<int32_t> taps() const {
    std::vector<int32_t> values;
    const auto& stored = model_->rootp->gain_lms__DOT__taps;
    for (size_t i = 0; i < stored.size(); i++) values.push_back(int32_t(stored[i] << 4) >> 4);
    return values;
  }

 private:
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Model> model_;
};

// The referenced form: an FIR on s[k] fitted to -e[k] by LMS, in floating point. It only watches the loop.
class ReferencedEstimator : public Estimator {
 public:
  ReferencedEstimator(int taps, int lag, double g_start, int mu_shift)
      : weights_(taps, 0.0), history_(taps + lag, 0.0), lag_(lag), mu_(1.0 / (1 << mu_shift)) {
    weights_[0] = g_start;
  }

  void clock(const EstimatorInputs& in) override {
    const double e = in.early ? -1.0 : 1.0;
    for (size_t j = history_.size() - 1; j > 0; j--) history_[j] = history_[j - 1];
    history_[0] = in.s / 65536.0;

    double p = e;
    for (size_t i = 0; i < weights_.size(); i++) p += weights_[i] * history_[lag_ + i];
    for (size_t i = 0; i < weights_.size(); i++) weights_[i] -= mu_ * p * history_[lag_ + i];
  }

  double sum() const {
    double total = 0;
    for (double w : weights_) total += w;
    return total;
  }
  uint16_t g() const override { return uint16_t(std::fmin(std::fmax(sum(), 0.0), 15.9997) * 4096); }
  uint16_t g_inv() const override { return 0; }

 private:
  std::vector<double> weights_;
  std::vector<double> history_;
  int lag_;
  double mu_;
};

}  // namespace paced

#include <stdexcept>

#include "Vpll_ctrl1.h"
#include "Vpll_ctrl1___024root.h"
#include "Vpll_ctrl8.h"
#include "Vpll_ctrl8___024root.h"
#include "logic.h"

namespace paced {

namespace {

constexpr int kTapFraction = 23, kTapWidth = 28;

template <class Model>
class ControlLogic : public Logic {
 public:
  ControlLogic() : context_(new VerilatedContext), top_(new Model(context_.get())) {
    top_->clk = 0;
    top_->div_clk = 0;
    top_->rst_n = 0;
    top_->eval();
  }
  ~ControlLogic() override { top_->final(); }

  void set_reset(bool asserted) override {
    top_->rst_n = !asserted;
    top_->eval();
  }
  void set_early(bool early) override { top_->early = early; }
  void set_bus(bool enable, bool write, int address, uint16_t data) override {
    top_->bus_en = enable;
    top_->bus_we = write;
    top_->bus_addr = address & 15;
    top_->bus_wdata = data;
  }
  void clock(bool level) override {
    top_->clk = level;
    top_->eval();
  }
  void divider_edge() override {
    top_->div_clk = 0;
    top_->eval();
    top_->div_clk = 1;
    top_->eval();
  }

  uint8_t code() const override { return top_->code; }
  int band() const override { return top_->band; }
  int divide_ratio() const override { return top_->n_div; }
  bool bias_enabled() const override { return top_->bias_en; }
  bool locked() const override { return top_->lock; }
  bool loss_of_lock() const override { return top_->loss_of_lock; }
  uint16_t bus_data() const override { return top_->bus_rdata; }

  uint16_t g() const override { return top_->rootp->pll_ctrl__DOT__g; }
  std::vector<double> taps() const override {
    std::vector<double> values;
    const auto& stored = top_->rootp->pll_ctrl__DOT__core__DOT__estimator__DOT__taps;
    for (size_t i = 0; i < stored.size(); i++) {
      const int32_t raw = int32_t(uint32_t(stored[i]) << (32 - kTapWidth)) >> (32 - kTapWidth);
      values.push_back(raw / double(1 << kTapFraction));
    }
    return values;
  }
  double s_codes() const override {
    const auto* root = top_->rootp;
    return (int32_t(root->pll_ctrl__DOT__core__DOT__modulator__DOT__remainder_2) -
            int32_t(root->pll_ctrl__DOT__core__DOT__modulator__DOT__remainder_1)) / 65536.0;
  }
  double integral_codes() const override { return top_->rootp->pll_ctrl__DOT__core__DOT__integral / 65536.0; }
  double remainder_codes() const override {
    return top_->rootp->pll_ctrl__DOT__core__DOT__modulator__DOT__remainder_1 / 65536.0;
  }
  bool converged() const override { return top_->rootp->pll_ctrl__DOT__converged; }
  bool failed() const override { return top_->rootp->pll_ctrl__DOT__failed; }
  int state() const override { return top_->rootp->pll_ctrl__DOT__state; }
  uint32_t word_step() const override {
    return top_->rootp->pll_ctrl__DOT__core__DOT__filter__DOT__word_geared;
  }
  uint16_t g_inverse() const override { return top_->rootp->pll_ctrl__DOT__core__DOT__g_inv; }

 private:
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Model> top_;
};

}  // namespace

std::unique_ptr<Logic> make_control_logic(int taps) {
  if (taps == 8) return std::make_unique<ControlLogic<Vpll_ctrl8>>();
  if (taps == 1) return std::make_unique<ControlLogic<Vpll_ctrl1>>();
  throw std::invalid_argument("pll_ctrl is built with 8 taps and with 1");
}

}  // namespace paced

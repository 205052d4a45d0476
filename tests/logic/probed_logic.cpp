#include "probed_logic.h"

#include "Vpll_ctrl8.h"
#include "Vpll_ctrl8___024root.h"

namespace logicbench {

namespace {

constexpr int kTapFraction = 22, kTapWidth = 27;

class Control : public ProbedLogic {
 public:
  Control() : context_(new VerilatedContext), top_(new Vpll_ctrl8(context_.get())) {
    top_->clk = 0;
    top_->div_clk = 0;
    top_->rst_n = 0;
    top_->eval();
  }
  ~Control() override { top_->final(); }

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

  uint16_t g() const override { return root()->pll_ctrl__DOT__g; }
  std::vector<double> taps() const override {
    std::vector<double> values;
    const auto& stored = root()->pll_ctrl__DOT__core__DOT__estimator__DOT__taps;
    for (size_t i = 0; i < stored.size(); i++) {
      const int32_t raw = int32_t(uint32_t(stored[i]) << (32 - kTapWidth)) >> (32 - kTapWidth);
      values.push_back(raw / double(1 << kTapFraction));
    }
    return values;
  }
  double s_codes() const override {
    return (int32_t(root()->pll_ctrl__DOT__core__DOT__modulator__DOT__remainder_2) -
            int32_t(root()->pll_ctrl__DOT__core__DOT__modulator__DOT__remainder_1)) / 65536.0;
  }
  double integral_codes() const override { return root()->pll_ctrl__DOT__core__DOT__integral / 65536.0; }
  double remainder_codes() const override {
    return root()->pll_ctrl__DOT__core__DOT__modulator__DOT__remainder_1 / 65536.0;
  }
  bool converged() const override { return root()->pll_ctrl__DOT__converged; }
  int state() const override { return root()->pll_ctrl__DOT__state; }

  uint32_t word_step() const override { return root()->pll_ctrl__DOT__core__DOT__filter__DOT__word_geared; }
  uint16_t g_inverse() const override { return root()->pll_ctrl__DOT__core__DOT__g_inv; }
  bool failed() const override { return root()->pll_ctrl__DOT__failed; }

 private:
  const Vpll_ctrl8___024root* root() const { return top_->rootp; }

  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vpll_ctrl8> top_;
};

}  // namespace

Probed make_probed_logic() {
  auto control = std::make_unique<Control>();
  ProbedLogic* view = control.get();
  return {std::move(control), view};
}

}  // namespace logicbench

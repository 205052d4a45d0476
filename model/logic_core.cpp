#include <cmath>
#include <stdexcept>

#include "Vpll_core.h"
#include "Vpll_core___024root.h"
#include "logic.h"

namespace paced {

namespace {

// Verilated pll_core with the reset values it was built with
constexpr uint16_t kBuiltBeta = 7864, kBuiltAlpha = 246, kBuiltG = 4096;
constexpr int kTapFraction = 23, kTapWidth = 28;

class CoreLogic : public Logic {
 public:
  explicit CoreLogic(const CoreSettings& settings)
      : context_(new VerilatedContext), core_(new Vpll_core(context_.get())), settings_(settings) {
    if (settings.beta != kBuiltBeta || settings.alpha != kBuiltAlpha || settings.g_preset != kBuiltG)
      throw std::runtime_error("pll_core is Verilated with beta 7864, alpha 246 and g preset 4096 as its reset "
                               "values; other presets need a build with those reset parameters");
    if (settings.preset_code < 0 || settings.preset_code >= 256) throw std::runtime_error("preset code outside 0 to 255");
    core_->band_preset = settings.band;
    core_->integral_preset = uint32_t(std::lround(settings.preset_code * 65536)) & 0xFFFFFF;
    core_->g_preset = settings.g_preset;
    core_->beta = settings.beta;
    core_->alpha = settings.alpha;
    core_->step = settings.step;
    core_->est_enable = 0;
    core_->freeze = 0;
    core_->clk = 0;
    core_->rst_n = 0;
    core_->eval();
  }
  ~CoreLogic() override { core_->final(); }

  void set_reset(bool asserted) override {
    core_->rst_n = !asserted;
    core_->eval();
  }
  void set_early(bool early) override { core_->early = early; }

  // control: [1] estimator enable, [2] freeze, [6:5] step; beta, alpha, g preset; reads g, code, status
  void set_bus(bool enable, bool write, int address, uint16_t data) override {
    if (!enable) return;
    if (!write) {
      read_ = address == 7 ? core_->g : address == 6 ? core_->code : address == 4 ? (core_->converged << 2) : 0;
      return;
    }
    switch (address) {
      case 0:
        core_->est_enable = data >> 1 & 1;
        core_->freeze = data >> 2 & 1;
        core_->step = data >> 5 & 3;
        core_->reload = data >> 7 & 1;
        break;
      case 2: core_->beta = data; break;
      case 3: core_->alpha = data; break;
      case 8: core_->g_preset = data; break;
      default: break;
    }
  }

  void clock(bool level) override {
    core_->clk = level;
    core_->eval();
    if (level) core_->reload = 0;
  }
  void divider_edge() override {}

  uint8_t code() const override { return core_->code; }
  int band() const override { return core_->band; }
  int divide_ratio() const override { return settings_.divide_ratio; }
  bool bias_enabled() const override { return true; }
  bool locked() const override { return false; }
  bool loss_of_lock() const override { return false; }
  uint16_t bus_data() const override { return read_; }

  uint16_t g() const override { return core_->g; }
  std::vector<double> taps() const override {
    std::vector<double> values;
    const auto& stored = core_->rootp->pll_core__DOT__estimator__DOT__taps;
    for (size_t i = 0; i < stored.size(); i++) {
      const int32_t raw = int32_t(uint32_t(stored[i]) << (32 - kTapWidth)) >> (32 - kTapWidth);
      values.push_back(raw / double(1 << kTapFraction));
    }
    return values;
  }
  double s_codes() const override {
    const auto* root = core_->rootp;
    return (int32_t(root->pll_core__DOT__modulator__DOT__remainder_2) -
            int32_t(root->pll_core__DOT__modulator__DOT__remainder_1)) / 65536.0;
  }
  double integral_codes() const override { return core_->rootp->pll_core__DOT__integral / 65536.0; }
  double remainder_codes() const override {
    return core_->rootp->pll_core__DOT__modulator__DOT__remainder_1 / 65536.0;
  }
  bool converged() const override { return core_->converged; }
  bool failed() const override { return core_->failed; }
  int state() const override { return 4; }
  uint32_t word_step() const override { return core_->rootp->pll_core__DOT__filter__DOT__word_geared; }
  uint16_t g_inverse() const override { return core_->rootp->pll_core__DOT__g_inv; }

 private:
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vpll_core> core_;
  CoreSettings settings_;
  uint16_t read_ = 0;
};

}  // namespace

std::unique_ptr<Logic> make_core_logic(const CoreSettings& settings) {
  return std::make_unique<CoreLogic>(settings);
}

}  // namespace paced

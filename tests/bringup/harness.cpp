#include "harness.h"

#include <cstdio>

namespace bringup {

Bench::Bench(const paced::Blocks& blocks, uint64_t seed) {
  paced::PllOptions options;
  options.seed = seed;
  options.reference_jitter_ps = 2;
  options.device_noise = true;
  pll_ = std::make_unique<paced::Pll>(blocks, paced::make_control_logic(8), options);
  pll_->on_cycle = [this](const paced::CycleView&) {
    if (counting_ && !pll_->logic().locked()) unlocked_++;
    if (watch) watch();
  };
  pll_init(&device_, bus_write, bus_read, bus_wait, this);
}

void Bench::release() {
  pll_->run(2);
  pll_->set_reset(false);
  pll_->run(1);
}

pll_status Bench::call(const std::function<pll_status(pll_device*)>& operation) {
  const long start = pll_->cycle();
  const pll_status status = operation(&device_);
  model_cycles_ = pll_->cycle() - start;
  return status;
}

pll_registers Bench::registers() {
  pll_registers registers;
  registers.control = read(PLL_CONTROL);
  registers.n = read(PLL_N);
  registers.beta = read(PLL_BETA);
  registers.alpha = read(PLL_ALPHA);
  registers.g_preset = read(PLL_G_PRESET);
  return registers;
}

// A lost write still takes its bus cycle.
void Bench::bus_write(void* context, uint8_t address, uint16_t value) {
  Bench& bench = *static_cast<Bench*>(context);
  if (bench.lost_address_ == address) {
    bench.lost_address_ = -1;
    bench.pll_->run(1);
    return;
  }
  bench.pll_->bus_write(address, value);
}

uint16_t Bench::bus_read(void* context, uint8_t address) {
  return static_cast<Bench*>(context)->pll_->bus_read(address);
}

void Bench::bus_wait(void* context, uint32_t cycles) { static_cast<Bench*>(context)->pll_->run(cycles); }

bool same(const pll_registers& a, const pll_registers& b) {
  return a.control == b.control && a.n == b.n && a.beta == b.beta && a.alpha == b.alpha && a.g_preset == b.g_preset;
}

std::string describe(const pll_registers& registers) {
  char text[128];
  std::snprintf(text, sizeof text, "control 0x%02x N %u beta %u alpha %u g preset %u", registers.control, registers.n,
                registers.beta, registers.alpha, registers.g_preset);
  return text;
}

}  // namespace bringup

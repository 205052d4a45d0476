#include "harness.h"

#include <cstdio>
#include <stdexcept>

#include "bench_measure.h"

namespace logicbench {

std::string format(const char* pattern, ...) {
  char text[512];
  va_list arguments;
  va_start(arguments, pattern);
  std::vsnprintf(text, sizeof text, pattern, arguments);
  va_end(arguments);
  return text;
}

void Tally::check(const std::string& name, bool pass, const std::string& detail) {
  std::printf("%s %s: %s\n", pass ? "PASS" : "FAIL", name.c_str(), detail.c_str());
  std::fflush(stdout);
  (pass ? passed_ : failed_)++;
}

Loop::Loop(const paced::Blocks& blocks, uint64_t seed) : blocks_(blocks) {
  paced::PllOptions options;
  options.seed = seed;
  options.reference_jitter_ps = 2;
  options.device_noise = true;
  pll_ = std::make_unique<paced::Pll>(blocks_, paced::make_control_logic(8), options);
  pll_->on_cycle = [this](const paced::CycleView& view) {
    if (recording_) {
      detector_ps_.push_back(view.detector_input_s * 1e12);
      nkt_sum_ += pll_->nkt_ps();
    }
    if (watch) watch(view);
  };
}

void Loop::release() {
  pll_->run(2);
  pll_->set_reset(false);
  pll_->run(1);
  release_cycle_ = pll_->cycle();
  step_ = read(kControl) >> 5 & 3;
}

double Loop::us() const { return cycle() * kCycleUs; }

long Loop::wait(const std::function<bool()>& condition, long limit) {
  for (long k = 0; k <= limit; k++) {
    if (condition()) return k;
    if (k < limit) pll_->run(1);
  }
  return -1;
}

long Loop::run_counting_unlocked(long cycles) {
  long unlocked = 0;
  for (long k = 0; k < cycles; k++) {
    pll_->run(1);
    if (!locked()) unlocked++;
  }
  return unlocked;
}

void Loop::record(bool on) {
  if (on) {
    detector_ps_.clear();
    nkt_sum_ = 0;
  }
  recording_ = on;
}

double Loop::gain() const {
  if (detector_ps_.empty()) throw std::runtime_error("G asked for with nothing recorded");
  return loop_gain(detector_ps_, nkt_sum_ / detector_ps_.size());
}

double Loop::gain_at(double nkt_ps) const {
  if (detector_ps_.empty()) throw std::runtime_error("G asked for with nothing recorded");
  return loop_gain(detector_ps_, nkt_ps);
}

}  // namespace logicbench

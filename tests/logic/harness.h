// The loop as software sees it: the model with pll_ctrl, the register bus and the flags
#pragma once

#include <cstdarg>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "blocks.h"
#include "pll.h"
#include "logic.h"

namespace logicbench {

// register map
enum Address { kControl = 0, kN = 1, kBeta = 2, kAlpha = 3, kStatus = 4, kBand = 5, kCode = 6, kG = 7, kGPreset = 8 };
enum Status : uint16_t {
  kLock = 1, kLoss = 2, kConverged = 4, kFailed = 8, kNError = 256, kTopBandSlow = 512, kBottomBandFast = 1024,
  kBiasTimedOut = 2048
};
enum Control : uint16_t { kEnable = 1, kEstimator = 2, kFreeze = 4, kManualBand = 8, kRelock = 16, kReload = 128 };
inline int sequencer_state(uint16_t status) { return status >> 4 & 15; }

std::string format(const char* pattern, ...);

class Tally {
 public:
  void check(const std::string& name, bool pass, const std::string& detail);
  int passed() const { return passed_; }
  int failed() const { return failed_; }

 private:
  int passed_ = 0, failed_ = 0;
};

class Loop {
 public:
  explicit Loop(const paced::Blocks& blocks, uint64_t seed = 1);

  paced::Pll& pll() { return *pll_; }
  paced::Logic& logic() { return pll_->logic(); }
  const paced::Blocks& blocks() const { return blocks_; }

  // reset released on a falling edge; cycles and times count from here
  void release();
  long cycle() const { return pll_->cycle() - release_cycle_; }
  double us() const;

  void write(int address, uint16_t value) { pll_->bus_write(address, value); }
  uint16_t read(int address) { return pll_->bus_read(address); }
  uint16_t control(uint16_t bits) const { return uint16_t(bits | step_ << 5); }

  bool locked() const { return pll_->logic().locked(); }
  void run(long cycles) { pll_->run(cycles); }

  // cycles until the condition holds, -1 when it still does not after limit cycles
  long wait(const std::function<bool()>& condition, long limit);
  long wait_lock(long limit) { return wait([this] { return locked(); }, limit); }

  // runs cycles and returns how many of them had the lock flag low
  long run_counting_unlocked(long cycles);

  // detector inputs and N*KT over a window, for G
  void record(bool on);
  double gain() const;
  // G with a given N*KT, such as a blocks file's lock point, and Kbpd from the same window
  double gain_at(double nkt_ps) const;

  // every cycle, after the model's own step
  std::function<void(const paced::CycleView&)> watch;

 private:
  paced::Blocks blocks_;
  std::unique_ptr<paced::Pll> pll_;
  long release_cycle_ = 0;
  int step_ = 0;
  bool recording_ = false;
  std::vector<double> detector_ps_;
  double nkt_sum_ = 0;
};

}  // namespace logicbench

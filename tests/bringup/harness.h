// The bring-up code's platform on the model: every bus access runs one reference cycle
#pragma once

#include <cstdint>
#include <functional>
#include <memory>
#include <string>

#include "blocks.h"
#include "pll.h"
#include "pll_bringup.h"

namespace bringup {

constexpr double kCycleUs = 0.02;

class Bench {
 public:
  explicit Bench(const paced::Blocks& blocks, uint64_t seed = 1);
  Bench(const Bench&) = delete;
  Bench& operator=(const Bench&) = delete;

  paced::Pll& pll() { return *pll_; }
  paced::Logic& logic() { return pll_->logic(); }
  pll_device* device() { return &device_; }

  // reset released on a falling edge
  void release();
  void run(long cycles) { pll_->run(cycles); }
  long cycle() const { return pll_->cycle(); }

  // One operation of the code under test. The model's own cycle count over the call is kept,
  // so that a case can hold the code's count of elapsed cycles against it.
  pll_status call(const std::function<pll_status(pll_device*)>& operation);
  long model_cycles() const { return model_cycles_; }
  bool count_right() const { return model_cycles_ == long(device_.elapsed); }

  // the bench's own bus accesses, outside the code under test
  uint16_t read(int address) { return pll_->bus_read(address); }
  void write(int address, uint16_t value) { pll_->bus_write(address, value); }
  pll_registers registers();

  // the next write of the code under test to this address is dropped
  void lose_next_write(int address) { lost_address_ = address; }

  // cycles with the lock pin low, counted from start_counting on
  void start_counting() { unlocked_ = 0; counting_ = true; }
  long unlocked() const { return unlocked_; }

  // every reference cycle, after the model's own step
  std::function<void()> watch;

 private:
  static void bus_write(void* context, uint8_t address, uint16_t value);
  static uint16_t bus_read(void* context, uint8_t address);
  static void bus_wait(void* context, uint32_t cycles);

  std::unique_ptr<paced::Pll> pll_;
  pll_device device_;
  int lost_address_ = -1;
  long model_cycles_ = 0;
  bool counting_ = false;
  long unlocked_ = 0;
};

bool same(const pll_registers& a, const pll_registers& b);
std::string describe(const pll_registers& registers);

}  // namespace bringup

// Die drift past what the lock holds, and the logic's own relock
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "blocks.h"

namespace paced {

struct DriftRelockSettings {
  double end_c = 0;            // the die's temperature at the end of the ramp
  double k_per_ms = 4;         // temp_hold's rate, 40 K over 10 ms
  long hold = 100000;          // cycles at end_c
  // 0 for the measured drift; else the drift is steepened until the ramp asks this many times the
  // code's headroom of the lock band at the lock code
  double headroom_multiple = 0;
  bool device_noise = true;
  uint64_t seed = 1;
  int quantizer = 0;
  std::string trace;           // CSV of the run when not empty
};

// one loss of lock and what followed it
struct Relock {
  long loss_cycle = 0;
  double loss_c = 0;           // die temperature at the loss
  int band_before = 0, code_before = 0;  // in the last locked cycle
  bool flag = false;           // the sticky loss bit rose with the loss
  bool searched = false;       // the sequencer went through band search
  bool locked = false;         // the lock flag came back before the run ended
  long lock_cycle = 0;
  int band_after = 0;
  long converged_cycle = -1;   // the estimator's converged flag rising again after the lock, -1 if not
  double us() const { return (lock_cycle - loss_cycle) * 0.02; }
  double converged_us() const { return (converged_cycle - lock_cycle) * 0.02; }
};

struct DriftRelockRun {
  bool locked_before = false;
  double steepness = 1;        // times the measured drift
  bool converged_before = false;
  double lock_c = 0, end_c = 0;
  double held_k = 0;           // drift from lock_c to the first loss, or to end_c when none came
  bool held_to_end = false;
  std::vector<Relock> relocks;
  int band_start = 0, band_end = 0;
  double code_start = 0, code_end = 0;  // means over 1000 cycles before the ramp and at the end
  double g_start = 0, g_end = 0;
  bool converged_end = false, failed_end = false;
  long hold_losses = 0;        // losses in the hold at end_c
  bool locked_end = false;
  long cycles = 0;

  // every loss relocked by itself, and the loop locked through the whole hold at end_c
  bool relocked() const;
  double longest_relock_us() const;
};

// The tuning path at end_c: the DAC's table and the ring's grid stay at the corner's, and every band's
// frequency at each code moves by the share that the side's band moved at that code, scaled linearly
// from the side's temperature to end_c.
SupplyTables drift_tables(const Blocks& blocks, const SupplyTables& side, double end_c);

// A locked, calibrated loop at N = drift_n whose die drifts from the corner's temperature to end_c at
// k_per_ms and then holds there, its tuning path following drift_tables from `side` (the 40 K tables
// on end_c's side). Nothing writes the registers but the clear of the sticky loss bit after each relock.
DriftRelockRun drift_relock(const Blocks& blocks, const SupplyTables& side, const DriftRelockSettings& settings);

}  // namespace paced

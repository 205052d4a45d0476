// The model's rows at the blocks file's corner
#pragma once

#include <set>
#include <string>

#include "blocks.h"

namespace paced {

struct RowSettings {
  int seeds = 8;
  int quantizer = -1;  // the control register's step field, -1 for its reset value
  bool jitter = false;
  std::string plots;
  // row groups to run, all when empty: lock, bandwidth, settling, onetap, freeze, temperature, relock, jitter
  std::set<std::string> only;
  bool runs(const std::string& group) const { return only.empty() || only.count(group) != 0; }
};

// prints every row as "name = value"; non-zero when a row could not be measured
int run_rows(const Blocks& blocks, const RowSettings& settings);

// A locked, calibrated loop at N = drift_n whose DAC and ring move linearly from the nominal tables to
// drifted ones over ramp cycles, then hold there for hold cycles; with back set, it locks on the
// drifted tables and moves to the nominal ones.
struct DriftRun {
  bool locked_before = false;
  long losses = 0;           // from the start of the ramp
  int lowest_code = 255, highest_code = 0;
  double start_code = 0, end_code = 0;  // mean code over the 1000 cycles before the ramp and at the end
  double g_start = 0, g_end = 0;
  long cycles = 0;
  int band = 0;              // at the end
  bool lost() const { return !locked_before || losses > 0 || lowest_code == 0 || highest_code == 255; }
};
DriftRun temperature_drift(const Blocks& blocks, const SupplyTables& drifted, int quantizer, uint64_t seed, long ramp,
                           long hold, bool device_noise = true, bool back = false);

// Share of the loop's response from the accumulated code to the phase that falls within the
// estimator's lags first_lag to first_lag + lags - 1, from the DAC's half-cycle register and the
// block file's two poles.
double response_share(const Blocks& blocks, int first_lag, int lags);

}  // namespace paced

#include "drift_relock.h"

#include <algorithm>
#include <cmath>
#include <deque>
#include <fstream>
#include <memory>
#include <stdexcept>

#include "dac.h"
#include "experiment.h"
#include "ring.h"

namespace paced {

namespace {

constexpr long kCyclesPerMs = 50000;
constexpr double kLockLimitUs = 2000;
constexpr long kEnableWait = 2000;       // lock flag to the estimator's enable bit
constexpr long kCalibrate = 100000;      // enable to the ramp, past the estimator's last gear (2 ms)
constexpr long kMeanCycles = 1000;
constexpr int kStatus = 4;
constexpr int kBandSearch = 2;  // sequencer state
constexpr uint16_t kClearLoss = 2;

struct TraceRow {
  long cycle;
  double temp_c;
  int band, code, state;
  bool lock, loss, converged;
  double g;
};

// Every cycle while the lock flag is low and for the 500 before each loss, else one in 250.
class Trace {
 public:
  explicit Trace(const std::string& path) {
    if (path.empty()) return;
    file_.open(path);
    if (!file_) throw std::runtime_error("cannot write " + path);
    file_ << "cycle,us,temp_c,band,code,lock,loss_flag,state,g,converged\n";
  }
  void add(const TraceRow& row) {
    if (!file_.is_open()) return;
    const bool changed = !last_ || row.lock != last_->lock || row.band != last_->band || row.state != last_->state ||
                         row.loss != last_->loss || row.converged != last_->converged;
    if (last_ && last_->lock && !row.lock) {
      for (const TraceRow& earlier : recent_) write(earlier);
      recent_.clear();
    }
    if (!row.lock || changed || row.cycle % 250 == 0) {
      write(row);
    } else {
      recent_.push_back(row);
      if (recent_.size() > 500) recent_.pop_front();
    }
    last_ = std::make_unique<TraceRow>(row);
  }
  void close() {
    if (!file_.is_open()) return;
    file_.close();
    if (!file_) throw std::runtime_error("the drift trace could not be written");
  }

 private:
  void write(const TraceRow& row) {
    if (row.cycle <= written_) return;
    written_ = row.cycle;
    char line[160];
    std::snprintf(line, sizeof line, "%ld,%.2f,%.3f,%d,%d,%d,%d,%d,%.4f,%d\n", row.cycle, row.cycle * 0.02, row.temp_c,
                  row.band, row.code, row.lock, row.loss, row.state, row.g, row.converged);
    file_ << line;
  }

  std::ofstream file_;
  std::deque<TraceRow> recent_;
  std::unique_ptr<TraceRow> last_;
  long written_ = -1;
};

// frequency of a band at every code of a table set
std::vector<double> hz_by_code(const SupplyTables& tables, int band) {
  const BandCurve curve(tables, band);
  std::vector<double> hz;
  for (double v : tables.dac_table_v) hz.push_back(curve.hz(v));
  return hz;
}

double at_code(const std::vector<double>& values, double code) {
  const int lower = std::clamp(int(std::floor(code)), 0, int(values.size()) - 2);
  const double t = std::clamp(code - lower, 0.0, 1.0);
  return values[lower] + t * (values[lower + 1] - values[lower]);
}

}  // namespace

SupplyTables drift_tables(const Blocks& blocks, const SupplyTables& side, double end_c) {
  if (side.ring_mhz.empty() || side.dac_table_v.size() != 256)
    throw std::runtime_error("the drifted side has no tables at " + std::to_string(std::lround(side.temp_c)) + " C");
  if (side.temp_c == blocks.temp_c) throw std::runtime_error("the drifted side is at the corner's own temperature");
  if ((end_c - blocks.temp_c) * (side.temp_c - blocks.temp_c) <= 0)
    throw std::runtime_error("the end temperature does not lie on the drifted side's side");
  const double scale = (end_c - blocks.temp_c) / (side.temp_c - blocks.temp_c);
  const Dac dac(blocks.nominal);

  SupplyTables end = blocks.nominal;
  end.temp_c = end_c;
  for (auto& [band, mhz] : end.ring_mhz) {
    // the side's band nearest this one
    int measured = side.ring_mhz.begin()->first;
    for (const auto& entry : side.ring_mhz)
      if (std::abs(entry.first - band) < std::abs(measured - band)) measured = entry.first;
    const std::vector<double> drifted = hz_by_code(side, measured), own = hz_by_code(blocks.nominal, measured);
    for (size_t i = 0; i < mhz.size(); i++) {
      const double code = dac.code_at(end.ring_vctrl_v[i]);
      mhz[i] *= 1 + scale * (at_code(drifted, code) / at_code(own, code) - 1);
      if (!(mhz[i] > 0)) throw std::runtime_error("the drifted ring's frequency is not positive");
    }
  }
  return end;
}

bool DriftRelockRun::relocked() const {
  if (!locked_before || !locked_end || hold_losses > 0) return false;
  return std::all_of(relocks.begin(), relocks.end(), [](const Relock& relock) { return relock.locked; });
}

double DriftRelockRun::longest_relock_us() const {
  double longest = 0;
  for (const Relock& relock : relocks) longest = std::max(longest, relock.us());
  return longest;
}

DriftRelockRun drift_relock(const Blocks& blocks, const SupplyTables& side, const DriftRelockSettings& settings) {
  if (!(settings.k_per_ms > 0)) throw std::runtime_error("the drift rate must be positive");
  if (settings.headroom_multiple < 0) throw std::runtime_error("the headroom multiple must not be negative");

  // The end tables stand in for the second supply, and the ramp's fraction follows the temperature.
  Blocks moved = blocks;
  moved.supply2 = drift_tables(blocks, side, settings.end_c);
  moved.has_supply2 = true;
  RunSettings run;
  run.quantizer = settings.quantizer;
  run.seed = settings.seed;
  run.divide_ratio = blocks.drift_n;
  run.device_noise = settings.device_noise;
  run.track_dither = false;
  Experiment experiment(moved, run);
  Pll& pll = experiment.pll();
  Logic& logic = pll.logic();

  DriftRelockRun result;
  result.lock_c = blocks.temp_c;
  result.end_c = settings.end_c;
  experiment.start(kLockLimitUs);
  result.locked_before = experiment.start_locked();
  experiment.run(kEnableWait, false);
  experiment.enable_estimator(true);
  experiment.run(kCalibrate - kMeanCycles, false);

  // code mean before the ramp
  double sum = 0;
  for (long k = 0; k < kMeanCycles; k++) {
    pll.run(1);
    sum += logic.code();
  }
  result.code_start = sum / kMeanCycles;
  result.g_start = logic.g() / 4096.0;
  result.band_start = logic.band();
  result.converged_before = logic.converged();
  result.locked_before = result.locked_before && logic.locked();

  // The steepened run adds a share that moves the ring alike at every code, so that at the mean lock
  // code the ramp asks the multiple of the code's headroom toward the rail it heads for, in the band
  // that the loop found. Steepening the measured share code by code instead bent the tuning curve and
  // took g to 4.
  double extra = 0;
  if (settings.headroom_multiple > 0) {
    const std::vector<double> own = hz_by_code(blocks.nominal, result.band_start);
    const std::vector<double> drifted = hz_by_code(moved.supply2, result.band_start);
    const double share = at_code(drifted, result.code_start) / at_code(own, result.code_start) - 1;
    const double lock_hz = at_code(own, result.code_start);
    if (std::fabs(share) < 1e-5) throw std::runtime_error("the measured drift is too flat to steepen");
    const double headroom = share > 0 ? 1 - own.front() / lock_hz : own.back() / lock_hz - 1;
    const double wanted = (share > 0 ? 1 : -1) * settings.headroom_multiple * headroom;
    result.steepness = wanted / share;
    extra = wanted - share;
  }

  // ramp, then hold
  const double span_k = std::fabs(settings.end_c - result.lock_c);
  const double per_fraction_c = settings.end_c - result.lock_c;
  const long ramp = std::lround(span_k / settings.k_per_ms * kCyclesPerMs);
  pll.ramp_supply(1, ramp * 20e-9);
  const long ramp_start = pll.cycle(), hold_start = ramp_start + ramp, end = hold_start + settings.hold;

  Trace trace(settings.trace);
  bool was_locked = logic.locked();
  int last_band = logic.band(), last_code = logic.code();
  long open = -1;  // the relock under way
  long training = -1;  // the last relock, until its estimator converges
  bool converged_low = false;
  sum = 0;
  long summed = 0;
  while (pll.cycle() < end) {
    if (extra != 0)
      pll.set_temperature_scale(1 + extra * std::min(1.0, double(pll.cycle() - ramp_start) / double(ramp)));
    pll.run(1);
    const long cycle = pll.cycle() - 1;
    const double temp_c = result.lock_c + pll.supply_fraction() * per_fraction_c;
    const bool locked = logic.locked();
    trace.add({cycle - ramp_start, temp_c, logic.band(), logic.code(), logic.state(), locked, logic.loss_of_lock(),
               logic.converged(), logic.g() / 4096.0});

    if (was_locked && !locked) {
      if (cycle >= hold_start) result.hold_losses++;
      Relock relock;
      relock.loss_cycle = cycle;
      relock.loss_c = temp_c;
      relock.band_before = last_band;
      relock.code_before = last_code;
      result.relocks.push_back(relock);
      open = long(result.relocks.size()) - 1;
      if (result.relocks.size() == 1) result.held_k = std::fabs(temp_c - result.lock_c);
    }
    if (open >= 0) {
      Relock& relock = result.relocks[open];
      relock.flag = relock.flag || logic.loss_of_lock();
      relock.searched = relock.searched || logic.state() == kBandSearch;
      if (locked) {
        relock.locked = true;
        relock.lock_cycle = cycle;
        relock.band_after = logic.band();
        open = -1;
        training = long(result.relocks.size()) - 1;
        converged_low = false;
        // as the bring-up code does once the loop has relocked
        pll.bus_write(kStatus, kClearLoss);
      }
    }
    // The flag holds through band search and falls when the estimator restarts, so only a rise after
    // a low counts.
    if (training >= 0 && open < 0) {
      if (!logic.converged()) {
        converged_low = true;
      } else if (converged_low) {
        result.relocks[training].converged_cycle = cycle;
        training = -1;
      }
    }
    if (locked) {
      last_band = logic.band();
      last_code = logic.code();
    }
    was_locked = logic.locked();
    if (pll.cycle() > end - kMeanCycles) {
      sum += logic.code();
      summed++;
    }
  }
  trace.close();

  result.held_to_end = result.relocks.empty();
  if (result.held_to_end) result.held_k = span_k;
  result.code_end = sum / double(std::max(summed, 1L));
  result.g_end = logic.g() / 4096.0;
  result.band_end = logic.band();
  result.converged_end = logic.converged();
  result.failed_end = logic.failed();
  result.locked_end = logic.locked();
  result.cycles = pll.cycle();
  return result;
}

}  // namespace paced

#include "rows.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <functional>
#include <memory>
#include <stdexcept>
#include <tuple>

#include "drift_relock.h"
#include "experiment.h"
#include "measure.h"
#include "dac.h"
#include "reference.h"
#include "response.h"

namespace paced {

namespace {

constexpr double kCycleUs = 0.02;
constexpr long kConverge = 50000;        // estimator enable to the first bandwidth window (1 ms)
constexpr long kChunk = 1L << 20;        // recorded and measured at a time (21 ms)
constexpr int kWindowChunks = 4;         // bandwidth window (84 ms)
// The return is a ratio of two windows' bandwidths, each read to about 3% over 168 ms at ff_cold, which
// left the figure within its own spread of the 10% limit; the two windows it compares run three times longer.
constexpr int kFreezeChunks = 24;        // before and restored windows (503 ms)
constexpr int kFrozenChunks = 8;         // frozen window (168 ms)
constexpr long kSettleRun = 60000;       // enable to the end of a settling run (1.2 ms)
constexpr long kSettleTail = 20000;      // G of a settling run from its last 400 us
constexpr long kFreezeRamp = 100000;     // 2 ms
constexpr long kReturnWait = 20000;      // freeze cleared to the return window (400 us)
constexpr double kLockLimitUs = 2000;
constexpr long kColdHold = 1280;        // 25.6 us past the lock flag
constexpr int kStartPhases = 40;         // the ring's start phases over one divided period
// A 40 K drift over 1 ms (12% of the first cut's ring) lost lock in tracking with the code well inside
// its range, so the drift runs over 10 ms and measures the tuning range.
constexpr long kDriftRamp = 500000;      // 10 ms
constexpr long kDriftHold = 50000;       // 1 ms at the end temperature
constexpr double kRangeLowC = -40, kRangeHighC = 125;

long cycles_run = 0;

// Moves the reference edges by the tones from now on, through the loop's reference-step hook set
// anew every cycle, and keeps each recorded cycle's shift. The reference returns to its own edges
// when this goes out of scope.
class Modulation {
 public:
  Modulation(Pll& pll, const PhaseTones& tones) : pll_(pll), tones_(tones), chained_(pll.on_cycle) {
    shift_ = tones_.ps(pll_.cycle());
    pll_.set_reference_step(0, shift_);
    pll_.on_cycle = [this](const CycleView& view) {
      chained_(view);
      if (keep_) applied_.push_back(shift_);
      shift_ = tones_.ps(view.cycle + 1);
      pll_.set_reference_step(0, shift_);
    };
  }
  ~Modulation() {
    pll_.on_cycle = chained_;
    pll_.set_reference_step(0, 0);
  }
  Modulation(const Modulation&) = delete;
  Modulation& operator=(const Modulation&) = delete;

  // one recorded chunk, the experiment's record and this shift trace cleared first
  void record(Experiment& experiment, long cycles) {
    experiment.record().clear();
    applied_.clear();
    keep_ = true;
    experiment.run(cycles, true);
    keep_ = false;
  }
  const std::vector<double>& applied() const { return applied_; }
  const PhaseTones& tones() const { return tones_; }

 private:
  Pll& pll_;
  PhaseTones tones_;
  std::function<void(const CycleView&)> chained_;
  std::vector<double> applied_;
  double shift_ = 0;
  bool keep_ = false;
};

void print(const char* name, double value, const char* format = "%.3f") {
  std::printf("%s = ", name);
  std::printf(format, value);
  std::printf("\n");
  std::fflush(stdout);
}

struct Calibrated {
  std::string bandwidth_note;
  double bandwidth_mhz, g, loop_gain, kbpd, kbpd_gaussian, kbpd_dither_slope, sigma_ps, nkt_model_ps;
  double bandwidth_error_mhz = 0;
  double stimulus_at_detector_ps = 0;  // rms of the tones through 1 - H
  double loop_gain_at_target = 0;      // G with the blocks file's N*KT at the target
  double mean_code = 0;
  std::vector<TonePoint> tones;
};

// Lock losses and relocks over a row's runs, from reset to the end of each run, and the cycles of its
// windows without the lock flag. A window is measured as stated whatever the flag does.
struct LockTally {
  long losses = 0, relocks = 0, unlocked_cycles = 0, window_cycles = 0, runs = 0, runs_without_lock = 0;

  void run(const Experiment& experiment) {
    losses += experiment.lock_events().losses();
    relocks += experiment.lock_events().relocks();
    runs++;
    if (!experiment.start_locked()) runs_without_lock++;
  }
  void window(const Record& record) {
    unlocked_cycles += record.unlocked;
    window_cycles += long(record.g.size());
  }
  void print(const std::string& row) const {
    std::printf("%s_lock_losses = %ld\n%s_relocks = %ld\n", row.c_str(), losses, row.c_str(), relocks);
    if (window_cycles > 0)
      std::printf("%s_unlocked_cycles = %ld\n# %s: %ld of %ld window cycles without the lock flag\n", row.c_str(),
                  unlocked_cycles, row.c_str(), unlocked_cycles, window_cycles);
    if (runs_without_lock > 0)
      std::printf("# %s: %ld of %ld runs had no lock flag within %.0f us of reset, and went on from there\n",
                  row.c_str(), runs_without_lock, runs, kLockLimitUs);
    std::fflush(stdout);
  }
};

// A window of whole chunks: its gains, and its bandwidth from the tones when the reference is
// modulated. Each chunk is recorded and measured on its own, which bounds the records' memory; the
// tones repeat exactly every chunk, so the mean of the chunks' transfers is the whole window's. The
// output record is taken against the modulated reference edges, so the shift is added back to read
// the output against the reference's own.
Calibrated measure_window(Experiment& experiment, Modulation* modulation, int chunks, LockTally& tally) {
  Calibrated result{"", NAN, 0, 0, 0, 0, 0, 0, 0};
  std::vector<double> hz;
  if (modulation)
    for (const Tone& tone : modulation->tones().tones()) hz.push_back(tone.hz);
  std::vector<double> variances(hz.size(), 0);
  double sigma2 = 0;
  for (int chunk = 0; chunk < chunks; chunk++) {
    if (modulation) {
      modulation->record(experiment, kChunk);
    } else {
      experiment.record().clear();
      experiment.run(kChunk, true);
    }
    const Record& record = experiment.record();
    tally.window(record);
    double g = 0;
    for (double value : record.g) g += value;
    result.g += g / double(record.g.size()) / chunks;
    result.loop_gain += experiment.loop_gain() / chunks;
    result.kbpd += experiment.kbpd_per_ps() / chunks;
    result.kbpd_gaussian += experiment.kbpd_gaussian_per_ps() / chunks;
    result.kbpd_dither_slope += experiment.kbpd_dither_slope_per_ps() / chunks;
    sigma2 += std::pow(rms(record.detector_ps), 2) / chunks;
    result.nkt_model_ps += experiment.nkt_ps() / chunks;
    result.loop_gain_at_target += experiment.loop_gain_at_target() / chunks;
    double codes = 0;
    for (double code : record.code) codes += code;
    result.mean_code += codes / double(record.code.size()) / chunks;
    if (!modulation) continue;

    const std::vector<double>& stimulus = modulation->applied();
    if (stimulus.size() != record.output_ps.size()) throw MeasureError("the stimulus trace does not match the chunk");
    std::vector<double> output = record.output_ps;
    for (size_t k = 0; k < output.size(); k++) output[k] += stimulus[k];
    const std::vector<TonePoint> points = tone_transfer(stimulus, output, 50e6, hz);
    if (result.tones.empty()) result.tones.assign(points.size(), TonePoint{0, 0, 0});
    for (size_t i = 0; i < points.size(); i++) {
      result.tones[i].hz = points[i].hz;
      result.tones[i].transfer += points[i].transfer / double(chunks);
      variances[i] += points[i].error * points[i].error;
    }
  }
  result.sigma_ps = std::sqrt(sigma2);
  if (!modulation) return result;

  for (size_t i = 0; i < result.tones.size(); i++) result.tones[i].error = std::sqrt(variances[i]) / chunks;
  const BandwidthFigure bandwidth = tone_bandwidth_figure(result.tones);
  result.bandwidth_note = bandwidth.note;
  result.bandwidth_mhz = bandwidth.hz / 1e6;
  result.bandwidth_error_mhz = bandwidth.error_hz / 1e6;
  double variance = 0;
  for (size_t i = 0; i < result.tones.size(); i++) {
    const double amplitude = modulation->tones().tones()[i].amplitude_ps;
    variance += amplitude * amplitude / 2 * std::norm(1.0 - result.tones[i].transfer);
  }
  result.stimulus_at_detector_ps = std::sqrt(variance);
  return result;
}

std::string tone_list() {
  std::string text;
  const PhaseTones tones = bandwidth_stimulus(kChunk);
  for (const Tone& tone : tones.tones()) {
    char item[64];
    std::snprintf(item, sizeof item, "%s%.3f MHz %.1f ps", text.empty() ? "" : ", ", tone.hz / 1e6, tone.amplitude_ps);
    text += item;
  }
  return text;
}

// one line of the tones' readings: MHz, |H|, phase in degrees and the error of |H|
std::string tone_text(const std::vector<TonePoint>& points) {
  std::string text;
  for (const TonePoint& point : points) {
    char item[96];
    std::snprintf(item, sizeof item, "%s%.3f %.3f %.0f %.3f", text.empty() ? "" : ", ", point.hz / 1e6,
                  std::abs(point.transfer), std::arg(point.transfer) * 180 / M_PI, point.error);
    text += item;
  }
  return text;
}

std::unique_ptr<Experiment> locked(const Blocks& blocks, RunSettings settings) {
  auto experiment = std::make_unique<Experiment>(blocks, settings);
  experiment->start(kLockLimitUs);
  return experiment;
}

void finish(Experiment& experiment, LockTally& tally) {
  cycles_run += experiment.pll().cycle();
  tally.run(experiment);
}

// The enable bit is written 2000 cycles after the lock flag, so that a preset written before it has
// set the loop's gain; the sequencer itself holds the estimator for 2048 cycles after lock.
void enable_after_lock(Experiment& experiment) {
  experiment.run(2000, false);
  experiment.enable_estimator(true);
}

// Calibrated loop at N = 16: enable, converge, one window; the tones from lock on, unless the run
// shows the gains without them
Calibrated calibrated(const Blocks& blocks, double reference_ps, int quantizer, uint64_t seed, bool modulated,
                      LockTally& tally) {
  RunSettings settings;
  settings.reference_jitter_ps = reference_ps;
  settings.quantizer = quantizer;
  settings.seed = seed;
  auto experiment = locked(blocks, settings);
  std::unique_ptr<Modulation> modulation;
  if (modulated) modulation = std::make_unique<Modulation>(experiment->pll(), bandwidth_stimulus(kChunk));
  enable_after_lock(*experiment);
  experiment->run(kConverge, false);
  const Calibrated result = measure_window(*experiment, modulation.get(), kWindowChunks, tally);
  finish(*experiment, tally);
  return result;
}

// Fixed g with the estimator off, as a preset: the bandwidth with 2 ps of reference jitter
constexpr int kFixedChunks = 2;

Calibrated fixed_gain(const Blocks& blocks, int quantizer, double g, LockTally& tally) {
  RunSettings settings;
  settings.reference_jitter_ps = 2;
  settings.quantizer = quantizer;
  settings.seed = 103;
  auto experiment = locked(blocks, settings);
  experiment->set_g_preset(g);
  Modulation modulation(experiment->pll(), bandwidth_stimulus(kChunk));
  experiment->run(12000, false);
  const Calibrated result = measure_window(*experiment, &modulation, kFixedChunks, tally);
  finish(*experiment, tally);
  return result;
}

struct Settling {
  double us;       // enable to g staying within 10% of the run's own G, or the run's length
  bool settled;
  double to_final_us;
  bool settled_to_final;
};

Settling settling(const Blocks& blocks, int quantizer, uint64_t seed, double g_preset, LockTally& tally) {
  RunSettings settings;
  settings.quantizer = quantizer;
  settings.seed = seed;
  auto experiment = locked(blocks, settings);
  experiment->set_g_preset(g_preset);
  experiment->run(2000, false);
  experiment->enable_estimator(true);
  experiment->run(kSettleRun - kSettleTail, true);
  tally.window(experiment->record());
  std::vector<double> trace = experiment->record().g;
  experiment->record().clear();
  experiment->run(kSettleTail, true);
  tally.window(experiment->record());
  const double loop_gain = experiment->loop_gain();
  trace.insert(trace.end(), experiment->record().g.begin(), experiment->record().g.end());
  finish(*experiment, tally);
  double final_g = 0;
  for (size_t i = trace.size() - kSettleTail; i < trace.size(); i++) final_g += trace[i];
  final_g /= kSettleTail;
  Settling result{};
  result.to_final_us = settle_time_us(trace, final_g, 0.10, kCycleUs, &result.settled_to_final);
  result.us = settle_time_us(trace, loop_gain, 0.10, kCycleUs, &result.settled);
  return result;
}

std::string settle_text(double us, bool settled) {
  char text[64];
  if (!settled) std::snprintf(text, sizeof text, "never(%.0f)", us);
  else std::snprintf(text, sizeof text, "%.1f", us);
  return text;
}

struct OneTap {
  double tap, loop_gain;
  long unlocked;  // window cycles without the lock flag, both builds
  std::string eight_taps;
  int peak_lag;  // pll_ctrl's lag of the eight-tap build's largest tap
};

// The one-tap build's unclamped tap, averaged over the last 400 us of 2 ms, against the run's own G;
// the eight-tap build's taps in the same condition show where the response sits.
OneTap one_tap(const Blocks& blocks, int quantizer, bool rc_filter, LockTally& tally) {
  OneTap result{0, 0, 0, "", 0};
  for (int taps : {8, 1}) {
    RunSettings settings;
    settings.taps = taps;
    settings.rc_filter = rc_filter;
    settings.quantizer = quantizer;
    settings.seed = 301;
    auto experiment = locked(blocks, settings);
    enable_after_lock(*experiment);
    experiment->run(kConverge + 30000, false);
    std::vector<double> sums(taps, 0);
    int samples = 0;
    for (int i = 0; i < 200; i++) {
      experiment->run(100, true);
      const std::vector<double> values = experiment->pll().logic().taps();
      for (int t = 0; t < taps; t++) sums[t] += values[t];
      samples++;
    }
    tally.window(experiment->record());
    result.unlocked += experiment->record().unlocked;
    const double loop_gain = experiment->loop_gain();
    finish(*experiment, tally);
    if (taps == 8) {
      int peak = 0;
      for (int t = 1; t < taps; t++)
        if (sums[t] > sums[peak]) peak = t;
      result.peak_lag = 1 + peak;
      for (double sum : sums) {
        char text[32];
        std::snprintf(text, sizeof text, " %.3f", sum / samples / loop_gain);
        result.eight_taps += text;
      }
    } else {
      result.tap = sums[0] / samples;
      result.loop_gain = loop_gain;
    }
  }
  return result;
}

// Calibrated at the higher supply, frozen, supply ramped to the lower over 2 ms, measured; freeze
// cleared, measured again 400 us later.
void freeze_test(const Blocks& blocks, int quantizer) {
  const bool nominal_higher = blocks.vdd_v >= blocks.supply2.supply_v;
  const double from = nominal_higher ? 0 : 1, to = nominal_higher ? 1 : 0;
  RunSettings settings;
  settings.quantizer = quantizer;
  settings.seed = 401;
  LockTally tally;
  Experiment experiment(blocks, settings);
  experiment.pll().ramp_supply(from, 1e-12);
  experiment.start(kLockLimitUs);
  Modulation modulation(experiment.pll(), bandwidth_stimulus(kChunk));
  enable_after_lock(experiment);
  experiment.run(kConverge, false);
  const Calibrated before = measure_window(experiment, &modulation, kFreezeChunks, tally);
  experiment.record().clear();
  const LockEvents at_freeze = experiment.lock_events();

  experiment.set_freeze(true);
  experiment.pll().ramp_supply(to, kFreezeRamp * kCycleUs * 1e-6);
  experiment.run(kFreezeRamp, false);
  const LockEvents after_ramp = experiment.lock_events();
  const Calibrated frozen = measure_window(experiment, &modulation, kFrozenChunks, tally);
  experiment.record().clear();
  const LockEvents at_clear = experiment.lock_events();

  experiment.set_freeze(false);
  experiment.run(kReturnWait, false);
  const Calibrated restored = measure_window(experiment, &modulation, kFreezeChunks, tally);
  finish(experiment, tally);

  // With no bandwidth before the freeze there is nothing to return to, so both print 100%.
  const bool reference = before.bandwidth_mhz > 0;
  print("freeze_return_pct", reference ? 100 * std::fabs(restored.bandwidth_mhz / before.bandwidth_mhz - 1) : 100, "%.2f");
  print("freeze_drift_pct", reference ? 100 * (frozen.bandwidth_mhz / before.bandwidth_mhz - 1) : 100, "%+.2f");
  if (reference)
    print("freeze_return_error_pct",
          100 * restored.bandwidth_mhz / before.bandwidth_mhz *
              std::hypot(restored.bandwidth_error_mhz / restored.bandwidth_mhz, before.bandwidth_error_mhz / before.bandwidth_mhz),
          "%.2f");
  if (!reference) std::printf("# freeze_return_pct, freeze_drift_pct: no bandwidth before the freeze, printed as 100\n");
  for (const auto& [name, run] : {std::pair{"before", &before}, std::pair{"frozen", &frozen}, std::pair{"restored", &restored}}) {
    if (!run->bandwidth_note.empty()) std::printf("# freeze bandwidth %s: %s\n", name, run->bandwidth_note.c_str());
    std::printf("# freeze bandwidth %s: standard error %.3f MHz; tones (MHz, |H|, degrees, error of |H|): %s\n", name,
                run->bandwidth_error_mhz, tone_text(run->tones).c_str());
  }
  print("freeze_bw_before_mhz", before.bandwidth_mhz);
  print("freeze_bw_frozen_mhz", frozen.bandwidth_mhz);
  print("freeze_bw_restored_mhz", restored.bandwidth_mhz);
  print("freeze_g_over_G_before", before.g / (before.nkt_model_ps * before.kbpd));
  print("freeze_g_over_G_frozen", frozen.g / (frozen.nkt_model_ps * frozen.kbpd));
  print("freeze_g_over_G_restored", restored.g / (restored.nkt_model_ps * restored.kbpd));
  print("freeze_supply_from_v", nominal_higher ? blocks.vdd_v : blocks.supply2.supply_v, "%.3f");
  print("freeze_supply_to_v", nominal_higher ? blocks.supply2.supply_v : blocks.vdd_v, "%.3f");
  std::printf("# freeze times: calibrated %.0f us after enable, window %.0f us; ramp %.0f us, then frozen window of %.0f us; "
              "freeze cleared, return window from %.0f us after the clear\n",
              kConverge * kCycleUs, kFreezeChunks * kChunk * kCycleUs, kFreezeRamp * kCycleUs,
              kFrozenChunks * kChunk * kCycleUs, kReturnWait * kCycleUs);
  print("freeze_return_after_us", kReturnWait * kCycleUs, "%.0f");
  tally.print("freeze");
  const LockEvents& end = experiment.lock_events();
  std::printf("# freeze lock losses: %ld to the freeze, %ld in the ramp, %ld in the frozen window, %ld after the clear\n",
              at_freeze.losses(), after_ramp.losses() - at_freeze.losses(), at_clear.losses() - after_ramp.losses(),
              end.losses() - at_clear.losses());
}

// Integrated jitter at N = 16 with 2 ps reference jitter, and its shares by cross-spectrum with each
// generator: ring frequency noise of each source, the detector's noise, the modulator's s and the reference.
void jitter_row(const Blocks& blocks, int quantizer, const std::string& plots) {
  RunSettings settings;
  settings.quantizer = quantizer;
  settings.seed = 501;
  settings.separate_sources = true;
  auto experiment = locked(blocks, settings);
  enable_after_lock(*experiment);
  experiment->run(kConverge, false);
  experiment->run(1L << 20, true);
  Record& record = experiment->record();
  LockTally tally;
  tally.window(record);
  finish(*experiment, tally);

  const size_t segment = 16384;
  const Spectra total = welch(record.output_ps, record.output_ps, 50e6, segment);
  const double jitter = integrated_rms(total.hz, total.yy, 10e3, 25e6);

  std::vector<std::string> names;
  std::vector<std::vector<double>> shares;
  auto share = [&](const std::string& name, const std::vector<double>& input) {
    const Spectra cross = welch(input, record.output_ps, 50e6, segment);
    std::vector<double> density(cross.hz.size(), 0);
    for (size_t k = 1; k < density.size(); k++)
      if (cross.xx[k] > 0) density[k] = std::norm(cross.xy[k]) / cross.xx[k];
    names.push_back(name);
    shares.push_back(density);
  };
  for (size_t i = 0; i < blocks.noise.size(); i++) share(blocks.noise[i].name, record.sources_hz.at(i));
  share("detector", record.detector_noise_ps);
  share("modulator", record.s_codes);
  share("reference", record.reference_ps);

  print("jitter_ps", jitter);
  tally.print("jitter");
  std::printf("# jitter_ps is an estimate from simulated sensitivities and device noise (the noise keys of the "
              "blocks file), not a measured figure\n");
  for (size_t i = 0; i < names.size(); i++) {
    const std::string name = "jitter_ps_" + names[i];
    print(name.c_str(), integrated_rms(total.hz, shares[i], 10e3, 25e6));
  }

  if (plots.empty()) return;
  const std::string path = plots + "/phase_noise.csv";
  std::ofstream csv(path);
  if (!csv) throw std::runtime_error("cannot write " + path);
  csv << "# generated by pll_model rows --jitter: phase noise at 800 MHz (dBc/Hz), model estimate\n";
  csv << "offset_hz";
  for (const std::string& name : names) csv << "," << name;
  csv << ",total\n";
  const double carrier = 800e6;
  auto dbc = [carrier](double ps2_per_hz) {
    const double radians = std::pow(2 * M_PI * carrier * 1e-12, 2) * ps2_per_hz;
    return 10 * std::log10(std::max(radians / 2, 1e-30));
  };
  for (size_t k = 1; k < total.hz.size(); k++) {
    if (total.hz[k] < 10e3) continue;
    csv << total.hz[k];
    for (const auto& density : shares) csv << "," << dbc(density[k]);
    csv << "," << dbc(total.yy[k]) << "\n";
  }
  if (!csv) throw std::runtime_error("cannot write " + path);
}

// Drifts of 40 K from the corner's temperature to each side inside the specification's range, and back
// from a side where the other lies outside it (ss_hot and ff_cold), so every corner runs two.
void temperature_row(const Blocks& blocks, int quantizer) {
  if (!blocks.has_drift) throw std::runtime_error("the blocks file has no warm and cool tables (drift_n)");
  if (!blocks.lock.count(blocks.drift_n)) throw std::runtime_error("no lock point at drift_n");
  const int band = blocks.lock.at(blocks.drift_n).band;
  for (const SupplyTables* tables : {&blocks.warm, &blocks.cool})
    if (!tables->ring_mhz.empty() && !tables->ring_mhz.count(band))
      throw std::runtime_error("the warm or cool table does not hold band " + std::to_string(band) + " of N = drift_n");
  struct Side {
    std::string name;
    const SupplyTables* tables;
    bool back;
  };
  std::vector<Side> sides;
  if (blocks.has_warm) sides.push_back({"warm", &blocks.warm, false});
  if (blocks.has_cool) sides.push_back({"cool", &blocks.cool, false});
  if (sides.size() == 1) sides.push_back({sides[0].name + "_back", sides[0].tables, true});
  int lost = 0;
  uint64_t seed = 701;
  for (const Side& side : sides) {
    const char* name = side.name.c_str();
    const SupplyTables* tables = side.tables;
    // counted as lost, since nothing shows that it holds
    if (tables->ring_mhz.empty()) {
      std::printf("# temp_%s: the bench could not simulate the tuning path at %.0f C; counted as lost\n", name,
                  tables->temp_c);
      lost++;
      seed++;
      continue;
    }
    const DriftRun run = temperature_drift(blocks, *tables, quantizer, seed++, kDriftRamp, kDriftHold, true, side.back);
    cycles_run += run.cycles;
    lost += run.lost();
    const double from_c = side.back ? tables->temp_c : blocks.temp_c, to_c = side.back ? blocks.temp_c : tables->temp_c;
    const bool outside = tables->temp_c < kRangeLowC || tables->temp_c > kRangeHighC;
    std::printf("# temp_%s: N = %d, band %d, %.0f C to %.0f C over %.0f us, then held %.0f us, estimator on%s\n",
                name, blocks.drift_n, band, from_c, to_c, kDriftRamp * kCycleUs, kDriftHold * kCycleUs,
                outside ? "; the drifted side is outside the specification's -40 to 125 C" : "");
    const std::string prefix = std::string("temp_") + name;
    print((prefix + "_end_code").c_str(), run.end_code, "%.2f");
    print((prefix + "_start_code").c_str(), run.start_code, "%.2f");
    print((prefix + "_lowest_code").c_str(), run.lowest_code, "%.0f");
    print((prefix + "_highest_code").c_str(), run.highest_code, "%.0f");
    print((prefix + "_lock_losses").c_str(), run.losses, "%.0f");
    print((prefix + "_g_start").c_str(), run.g_start);
    print((prefix + "_g_end").c_str(), run.g_end);
    print((prefix + "_to_c").c_str(), to_c, "%.0f");
    if (!run.locked_before) std::printf("# temp_%s: no lock before the drift started\n", name);

    // the same drift without device noise, which tells the tuning range from the noise
    const DriftRun quiet = temperature_drift(blocks, *tables, quantizer, seed - 1, kDriftRamp, kDriftHold, false, side.back);
    cycles_run += quiet.cycles;
    print((prefix + "_end_code_without_device_noise").c_str(), quiet.end_code, "%.2f");
    print((prefix + "_lost_without_device_noise").c_str(), quiet.lost(), "%.0f");
    std::printf("# temp_%s without device noise: codes %d to %d from the ramp on, %ld lock losses, band %d at the end\n",
                name, quiet.lowest_code, quiet.highest_code, quiet.losses, quiet.band);
  }
  print("temp_hold_lost", lost, "%.0f");
}

// The die drifts from the corner's temperature to each end of the specification's range that lies
// apart from it, at temp_hold's rate, and holds there: first with the drift measured at 40 K, then
// with that drift steepened to twice the code's headroom, so that every corner shows the relock.
constexpr int kDriftSeeds = 3, kSteepSeeds = 2;
constexpr double kSteepHeadroom = 2;

// one run's line: lock before the ramp, each loss and relock, the end
void print_drift_run(const std::string& name, uint64_t seed, const DriftRelockRun& run) {
  std::printf("# %s seed %llu: band %d, code %.1f, g %.3f%s before the ramp; ", name.c_str(),
              (unsigned long long)seed, run.band_start, run.code_start, run.g_start,
              run.converged_before ? " converged" : "");
  if (run.held_to_end) std::printf("held to %.0f C; ", run.end_c);
  for (const Relock& relock : run.relocks) {
    std::printf("loss at %.1f C in band %d at code %d (loss bit %s, %s), ", relock.loss_c, relock.band_before,
                relock.code_before, relock.flag ? "set" : "not set",
                relock.searched ? "band search" : "no band search");
    if (relock.locked) std::printf("lock in band %d %.2f us later", relock.band_after, relock.us());
    if (relock.locked && relock.converged_cycle >= 0)
      std::printf(", estimator converged %.0f us after that; ", relock.converged_us());
    else if (relock.locked) std::printf(", estimator not converged again; ");
    else std::printf("no lock again; ");
  }
  std::printf("%s at the end, band %d, code %.1f, g %.3f%s%s\n", run.locked_end ? "locked" : "not locked",
              run.band_end, run.code_end, run.g_end, run.converged_end ? " converged" : "",
              run.failed_end ? ", estimator failed" : "");
  if (!run.locked_before)
    std::printf("# %s seed %llu: no lock before the ramp\n", name.c_str(), (unsigned long long)seed);
  if (run.hold_losses > 0)
    std::printf("# %s seed %llu: %ld losses in the hold at %.0f C\n", name.c_str(), (unsigned long long)seed,
                run.hold_losses, run.end_c);
}

// every loss flagged, searched and locked again, and the end held
bool relocked_by_itself(const DriftRelockRun& run) {
  bool good = run.relocked() && !run.failed_end;
  for (const Relock& relock : run.relocks) good = good && relock.flag && relock.searched;
  return good;
}

void drift_relock_row(const Blocks& blocks, int quantizer, const std::string& plots) {
  if (!blocks.has_drift) throw std::runtime_error("the blocks file has no warm and cool tables (drift_n)");
  struct Direction {
    std::string name;
    const SupplyTables* tables;
    double end_c;
  };
  std::vector<Direction> directions;
  if (blocks.temp_c < kRangeHighC) directions.push_back({"warm", &blocks.warm, kRangeHighC});
  if (blocks.temp_c > kRangeLowC) directions.push_back({"cool", &blocks.cool, kRangeLowC});
  for (const Direction& direction : directions)
    if (!(direction.name == "warm" ? blocks.has_warm : blocks.has_cool))
      throw std::runtime_error("the blocks file has no " + direction.name + " side");

  double held = INFINITY, longest = 0;
  int not_relocked = 0, relocks = 0;
  uint64_t seed = 901;
  for (const Direction& direction : directions) {
    DriftRelockSettings settings;
    settings.end_c = direction.end_c;
    settings.quantizer = quantizer;
    const double span = std::fabs(direction.end_c - blocks.temp_c);
    const std::string steepened =
        ", steepened to ask " + std::to_string(int(kSteepHeadroom)) + " times the code's headroom";
    for (const bool steep : {false, true}) {
      const std::string name = std::string("drift_") + (steep ? "steep_" : "") + direction.name;
      settings.headroom_multiple = steep ? kSteepHeadroom : 0;
      double least = INFINITY, steepness = 0;
      long losses = 0;
      std::printf("# %s: N = %d, %.0f C to %.0f C at %.0f K/ms (%.0f us), then %.0f us there, estimator on; the "
                  "ring's drift at each code from the %.0f C tables, scaled linearly in temperature%s\n",
                  name.c_str(), blocks.drift_n, blocks.temp_c, direction.end_c, settings.k_per_ms,
                  span / settings.k_per_ms * 1000, settings.hold * kCycleUs, direction.tables->temp_c,
                  steep ? steepened.c_str() : "");
      for (int run = 0; run < (steep ? kSteepSeeds : kDriftSeeds); run++, seed++) {
        settings.seed = seed;
        settings.trace = plots.empty() || run > 0 ? "" : plots + "/" + name + "_" + blocks.corner + ".csv";
        const DriftRelockRun result = drift_relock(blocks, *direction.tables, settings);
        cycles_run += result.cycles;
        print_drift_run(name, seed, result);
        // A steepened run that keeps its lock has not shown the relock.
        const bool good = relocked_by_itself(result) && result.locked_before && !(steep && result.relocks.empty());
        not_relocked += !good;
        relocks += int(result.relocks.size());
        losses += long(result.relocks.size());
        least = std::min(least, result.held_k);
        longest = std::max(longest, result.longest_relock_us());
        steepness = result.steepness;
      }
      if (steep) {
        std::printf("# %s: the drift steepened %.1f times, first loss %.1f K from the lock temperature\n", name.c_str(),
                    steepness, least);
        print((name + "_losses").c_str(), losses, "%.0f");
        continue;
      }
      print((name + "_held_k").c_str(), least, "%.1f");
      print((name + "_losses").c_str(), losses, "%.0f");
      if (losses == 0)
        std::printf("# %s_held_k: no loss of lock, so the figure is the whole span to %.0f C\n", name.c_str(),
                    direction.end_c);
      held = std::min(held, least);
    }
  }
  print("drift_held_k", held, "%.1f");
  print("drift_relock_ok", not_relocked, "%.0f");
  if (relocks > 0) print("drift_relock_us", longest, "%.2f");
  else std::printf("# drift_relock_us: no run lost lock, so no relock was timed\n");
}

}  // namespace

DriftRun temperature_drift(const Blocks& blocks, const SupplyTables& drifted, int quantizer, uint64_t seed, long ramp,
                           long hold, bool device_noise, bool back) {
  // the drifted tables stand in for the second supply, which the run does not use
  Blocks moved = blocks;
  moved.supply2 = drifted;
  moved.has_supply2 = true;
  RunSettings settings;
  settings.quantizer = quantizer;
  settings.seed = seed;
  settings.divide_ratio = blocks.drift_n;
  settings.device_noise = device_noise;
  Experiment experiment(moved, settings);
  DriftRun result;
  if (back) experiment.pll().ramp_supply(1, 1e-12);
  experiment.start(kLockLimitUs);
  result.locked_before = experiment.start_locked();
  enable_after_lock(experiment);
  experiment.run(kConverge - 1000, false);

  // codes: mean over 1000 cycles before the ramp, extremes from the ramp on, mean over the last 1000
  Pll& pll = experiment.pll();
  const auto recorded = pll.on_cycle;
  double sum = 0;
  long count = 0;
  bool extremes = false;
  pll.on_cycle = [&](const CycleView& view) {
    recorded(view);
    sum += view.code;
    count++;
    if (!extremes) return;
    result.lowest_code = std::min<int>(result.lowest_code, view.code);
    result.highest_code = std::max<int>(result.highest_code, view.code);
  };
  experiment.run(1000, false);
  result.start_code = sum / double(count);
  result.g_start = pll.logic().g() / 4096.0;
  const long losses = experiment.lock_events().losses();

  extremes = true;
  pll.ramp_supply(back ? 0 : 1, double(ramp) * kCycleUs * 1e-6);
  experiment.run(ramp + hold - 1000, false);
  sum = 0;
  count = 0;
  experiment.run(1000, false);
  result.end_code = sum / double(count);
  result.g_end = pll.logic().g() / 4096.0;
  result.losses = experiment.lock_events().losses() - losses;
  result.cycles = pll.cycle();
  result.band = pll.logic().band();
  pll.on_cycle = recorded;
  return result;
}

double response_share(const Blocks& blocks, int first_lag, int lags) {
  return response_share(blocks.pole1_hz, blocks.pole2_hz, first_lag, lags);
}

int run_rows(const Blocks& blocks, const RowSettings& settings) {
  blocks.require_rows();
  if (settings.jitter) blocks.require_noise();
  const std::clock_t started = std::clock();
  int failures = 0;
  auto failed = [&failures](const char* row, const std::exception& error) {
    std::printf("# %s not measured: %s\n", row, error.what());
    std::fflush(stdout);
    failures++;
  };

  std::printf("# model rows at corner %s from %s (%s, %s)\n", blocks.corner.c_str(), blocks.path.c_str(),
              blocks.source.c_str(), blocks.run.c_str());
  int quantizer = settings.quantizer;
  if (quantizer < 0) {
    RunSettings probe;
    Experiment experiment(blocks, probe);
    experiment.pll().run(2);
    experiment.pll().set_reset(false);
    experiment.pll().run(1);
    quantizer = experiment.pll().bus_read(0) >> 5 & 3;
  }
  print("quantizer_step_codes", 1 << quantizer, "%.0f");
  print("lpf_pole1_mhz", blocks.pole1_hz / 1e6);
  print("lpf_pole2_mhz", blocks.pole2_hz / 1e6);
  print("response_share_8lags", response_share(blocks, 1, 8), "%.4f");

  // Cold start at every N, each seed from kStartPhases phases of the ring against the reference, each
  // run held 25.6 us past its lock flag to count early losses
  if (settings.runs("lock")) try {
    LockTally tally;
    std::vector<double> worst;
    std::string missed;
    for (int n = 12; n <= 20; n++) {
      double longest = -1, longest_phase = 0;
      long longest_seed = 0;
      for (int phase = 0; phase < kStartPhases; phase++)
        for (int seed = 1; seed <= settings.seeds; seed++) {
          RunSettings run;
          run.divide_ratio = n;
          run.seed = 600 + seed;
          run.quantizer = quantizer;
          run.ring_start_phase = double(phase) / kStartPhases;
          Experiment experiment(blocks, run);
          const double time = experiment.start(kLockLimitUs);
          if (time > longest) longest = time, longest_phase = run.ring_start_phase, longest_seed = long(run.seed);
          if (experiment.start_locked()) experiment.run(kColdHold, false);
          else missed += " N = " + std::to_string(n) + " seed " + std::to_string(run.seed) + ",";
          finish(experiment, tally);
        }
      const std::string name = "lock_us_n" + std::to_string(n);
      print(name.c_str(), longest, "%.2f");
      std::printf("# %s: the longest of %d phases and %d seeds, at phase %.3f, seed %ld\n", name.c_str(), kStartPhases,
                  settings.seeds, longest_phase, longest_seed);
      worst.push_back(longest);
    }
    print("lock_us", largest(worst), "%.2f");
    if (!missed.empty()) {
      missed.pop_back();
      std::printf("# lock_us: no lock flag within the %.0f us limit at%s, so lock_us prints the limit\n", kLockLimitUs,
                  missed.c_str());
    }
    tally.print("cold_start");
  } catch (const std::exception& error) {
    failed("lock_us", error);
  }

  // bandwidth and gain estimate
  double corner_gain = NAN;
  if (settings.runs("bandwidth") || settings.runs("settling")) try {
    LockTally tally;
    const Calibrated one = calibrated(blocks, 1, quantizer, 101, true, tally);
    const Calibrated two = calibrated(blocks, 2, quantizer, 102, true, tally);
    const Calibrated plain = calibrated(blocks, 2, quantizer, 102, false, tally);
    corner_gain = two.loop_gain;
    print("bw_1ps_mhz", one.bandwidth_mhz);
    print("bw_2ps_mhz", two.bandwidth_mhz);
    for (const auto& [name, run] : {std::pair{"bw_1ps_mhz", &one}, std::pair{"bw_2ps_mhz", &two}}) {
      if (!run->bandwidth_note.empty()) std::printf("# %s: %s\n", name, run->bandwidth_note.c_str());
      std::printf("# %s: standard error %.3f MHz; tones (MHz, |H|, degrees, error of |H|): %s\n", name,
                  run->bandwidth_error_mhz, tone_text(run->tones).c_str());
    }
    print("bw_1ps_mhz_error", one.bandwidth_error_mhz);
    print("bw_2ps_mhz_error", two.bandwidth_error_mhz);
    print("bw_stimulus_at_detector_ps", std::max(one.stimulus_at_detector_ps, two.stimulus_at_detector_ps));
    print("kbpd_without_stimulus_per_ps", plain.kbpd, "%.4f");
    print("g_without_stimulus", plain.g);
    print("stimulus_kbpd_shift_pct", 100 * (two.kbpd / plain.kbpd - 1), "%+.2f");
    print("stimulus_g_shift_pct", 100 * (two.g / plain.g - 1), "%+.2f");
    std::printf("# bandwidth stimulus: tones of %s on the reference; the gains without it come from the 2 ps run's "
                "seed with the tones off\n", tone_list().c_str());
    const double error_1 = 100 * (one.g / one.loop_gain - 1), error_2 = 100 * (two.g / two.loop_gain - 1);
    print("g_error_pct", std::fabs(worst_magnitude({error_1, error_2})), "%.2f");
    print("g_error_pct_1ps", error_1, "%+.2f");
    print("g_error_pct_2ps", error_2, "%+.2f");
    print("G", two.loop_gain);
    print("G_1ps", one.loop_gain);
    print("g_1ps", one.g);
    print("g_2ps", two.g);
    print("kbpd_measured_per_ps", two.kbpd, "%.4f");
    print("kbpd_gaussian_per_ps", two.kbpd_gaussian, "%.4f");
    print("kbpd_measured_per_ps_1ps", one.kbpd, "%.4f");
    print("kbpd_gaussian_per_ps_1ps", one.kbpd_gaussian, "%.4f");
    print("kbpd_dither_slope_per_ps", two.kbpd_dither_slope, "%.4f");
    print("kbpd_dither_slope_per_ps_1ps", one.kbpd_dither_slope, "%.4f");
    print("detector_sigma_ps", two.sigma_ps);
    print("detector_sigma_ps_1ps", one.sigma_ps);
    print("nkt_ps_n16", blocks.lock.at(16).nkt_ps);
    print("nkt_ps_model_lock_point", two.nkt_model_ps);
    print("G_at_target", two.loop_gain_at_target);
    print("g_error_pct_against_target", 100 * (two.g / two.loop_gain_at_target - 1), "%+.2f");
    const Dac& dac = Dac(blocks.nominal);
    print("lock_code_model_n16", two.mean_code, "%.2f");
    print("dac_step_lsb_at_lock", dac.step_v(two.mean_code) / dac.lsb_v(), "%.4f");
    std::printf("# dac_step_lsb_at_lock: the table's step from code %d to %d over its mean step, at the mean code of "
                "the 2 ps window\n", int(std::floor(two.mean_code)), int(std::floor(two.mean_code)) + 1);
    tally.print("bw");
  } catch (const std::exception& error) {
    failed("bw_1ps_mhz, bw_2ps_mhz, g_error_pct", error);
  }

  // The g held fixed that gives 2.0 MHz, as a ratio to the G of its own runs: two runs, the second at the
  // ratio that the first's bandwidth points to, joined as a power law.
  try {
    if (!std::isfinite(corner_gain)) throw std::runtime_error("no G from the bandwidth runs");
    LockTally tally;
    const Calibrated first = fixed_gain(blocks, quantizer, corner_gain, tally);
    double scale = std::clamp(first.bandwidth_mhz / 2.0, 0.5, 2.0);
    if (std::fabs(scale - 1) < 0.05) scale = scale < 1 ? 0.9 : 1.1;
    const Calibrated second = fixed_gain(blocks, quantizer, scale * corner_gain, tally);
    const double ratio1 = first.g / first.loop_gain, ratio2 = second.g / second.loop_gain;
    const double exponent = std::log(second.bandwidth_mhz / first.bandwidth_mhz) / std::log(ratio2 / ratio1);
    if (!std::isfinite(exponent) || exponent >= 0)
      throw std::runtime_error("the bandwidth does not fall as the fixed g rises");
    print("g_for_2mhz_ratio", ratio1 * std::pow(2.0 / first.bandwidth_mhz, 1 / exponent));
    std::printf("# g_for_2mhz_ratio: g fixed at %.4f (%.3f of its run's G) gave %.3f MHz, at %.4f (%.3f) %.3f MHz; "
                "estimator off, 2 ps reference jitter, %d chunks a run\n",
                first.g, ratio1, first.bandwidth_mhz, second.g, ratio2, second.bandwidth_mhz, kFixedChunks);
    tally.print("g_for_2mhz");
  } catch (const std::exception& error) {
    failed("g_for_2mhz_ratio", error);
  }

  // gain settling from the register's default preset, and from 0.6 and 1.5 G
  if (settings.runs("settling")) try {
    if (!std::isfinite(corner_gain)) throw std::runtime_error("no G from the bandwidth runs");
    struct Start {
      const char* name;
      double preset;
    };
    // The row is the worst start; each start prints under its own name too.
    double worst = 0;
    for (const Start& start : {Start{"g_settle_us_from_preset", 1.0}, Start{"g_settle_us_from_0p6", 0.6 * corner_gain},
                               Start{"g_settle_us_from_1p5", 1.5 * corner_gain}}) {
      LockTally tally;
      std::vector<double> times, to_final;
      std::vector<bool> settled, settled_to_final;
      std::string each;
      for (int seed = 1; seed <= settings.seeds; seed++) {
        const Settling run = settling(blocks, quantizer, 200 + seed, start.preset, tally);
        times.push_back(run.us);
        settled.push_back(run.settled);
        to_final.push_back(run.to_final_us);
        settled_to_final.push_back(run.settled_to_final);
        each += (each.empty() ? "" : " ") + settle_text(run.us, run.settled);
      }
      // A seed that never settles counts as the run's length from enable.
      const std::string name = start.name;
      for (const auto& [row, values, flags] : {std::tuple{name + "_to_final_g", to_final, settled_to_final},
                                               std::tuple{name, times, settled}}) {
        print(row.c_str(), largest(values), "%.1f");
        const long never = long(std::count(flags.begin(), flags.end(), false));
        if (never > 0)
          std::printf("# %s: %ld of %d seeds never stayed within 10%% of %s in the %.0f us run, which the row "
                      "prints as the run's length\n",
                      row.c_str(), never, settings.seeds, row == name ? "G" : "their final g",
                      (kSettleRun) * kCycleUs);
      }
      std::printf("# %s by seed: %s\n", start.name, each.c_str());
      tally.print(name);
      worst = std::max(worst, largest(times));
    }
    print("g_settle_us", worst, "%.1f");
  } catch (const std::exception& error) {
    failed("g_settle_us", error);
  }

  // one tap with the RC filter, and its control run without
  if (settings.runs("onetap")) try {
    LockTally tally;
    const OneTap with = one_tap(blocks, quantizer, true, tally);
    const OneTap without = one_tap(blocks, quantizer, false, tally);
    print("onetap_lag", MODEL_ONE_TAP_LAG, "%.0f");
    print("onetap_control_peak_lag", without.peak_lag, "%.0f");
    print("onetap_ratio", with.tap / with.loop_gain);
    print("onetap_control_ratio", without.tap / without.loop_gain);
    std::printf("# eight-tap taps over G with the RC filter:%s\n", with.eight_taps.c_str());
    std::printf("# eight-tap taps over G without it:%s\n", without.eight_taps.c_str());
    tally.print("onetap");
    // A misplaced tap makes the comparison meaningless, so the run fails with the figure printed. The
    // check needs a control run that held lock, since the taps of an unlocked loop say nothing.
    if (without.peak_lag != MODEL_ONE_TAP_LAG && without.unlocked > 0) {
      std::printf("# onetap_control_peak_lag not judged: the control runs lost the lock flag for %ld window cycles\n",
                  without.unlocked);
    } else if (without.peak_lag != MODEL_ONE_TAP_LAG) {
      std::printf("# onetap_ratio: the response without the RC filter peaks at lag %d, not at the one-tap build's "
                  "lag %d\n", without.peak_lag, MODEL_ONE_TAP_LAG);
      failures++;
    }
  } catch (const std::exception& error) {
    failed("onetap_ratio", error);
  }

  // freeze test
  if (settings.runs("freeze")) try {
    freeze_test(blocks, quantizer);
  } catch (const std::exception& error) {
    failed("freeze_return_pct, freeze_drift_pct", error);
  }

  // temperature drift after lock
  if (settings.runs("temperature")) try {
    temperature_row(blocks, quantizer);
  } catch (const std::exception& error) {
    failed("temp_hold_lost", error);
  }

  // drift to the range's ends, past what the lock holds
  if (settings.runs("relock")) try {
    drift_relock_row(blocks, quantizer, settings.plots);
  } catch (const std::exception& error) {
    failed("drift_held_k, drift_relock_ok", error);
  }

  if (settings.jitter && settings.runs("jitter")) {
    try {
      jitter_row(blocks, quantizer, settings.plots);
    } catch (const std::exception& error) {
      failed("jitter_ps", error);
    }
  }

  std::printf("model_cycles = %ld\n", cycles_run);
  const double seconds = double(std::clock() - started) / CLOCKS_PER_SEC;
  print("model_rate_mcycles_per_s", cycles_run / seconds / 1e6);
  return failures == 0 ? 0 : 1;
}

}  // namespace paced

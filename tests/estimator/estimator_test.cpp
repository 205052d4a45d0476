// Cases for gain_lms in the discrete-time loop; usage: estimator_test MISSES_FILE
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "Vdsm.h"
#include "Vgain_lms1.h"
#include "Vgain_lms1___024root.h"
#include "Vgain_lms8.h"
#include "Vgain_lms8___024root.h"
#include "Vloop_filter.h"
#include "loop.h"
#include "measure.h"

using namespace paced;

namespace {

using EightTaps = VerilatedEstimator<Vgain_lms8>;
using OneTap = VerilatedEstimator<Vgain_lms1>;

constexpr double kCycleUs = 0.02;
constexpr int kWarmUp = 3000;  // cycles of lock on g_preset before the estimator is enabled

double to_gain(uint16_t code) { return code / 4096.0; }
uint16_t gain_code(double g) { return uint16_t(std::lround(g * 4096)); }

struct Outcome {
  bool pass;
  std::string figures;
};

// G from the run itself: G = N*KT*Kbpd, Kbpd = sqrt(2/pi)/sigma, where sigma is the rms of the
// detector's input time difference (divider edge less reference edge, with every jitter) over the window.
class GainWindow {
 public:
  void add(double detector_input_ps, double g) {
    squares_ += detector_input_ps * detector_input_ps;
    g_sum_ += g;
    samples_.push_back(g);
  }

  bool empty() const { return samples_.empty(); }
  double sigma_ps() const { return empty() ? NAN : std::sqrt(squares_ / samples_.size()); }
  double loop_gain(double nkt_ps) const { return nkt_ps * std::sqrt(2 / M_PI) / sigma_ps(); }
  double g_mean() const { return empty() ? NAN : g_sum_ / samples_.size(); }

  // farthest sample of g/G from 1, with its sign
  double worst_ratio(double loop_gain) const {
    double worst = NAN;
    for (double g : samples_) {
      const double ratio = g / loop_gain;
      if (std::isnan(worst) || std::fabs(ratio - 1) > std::fabs(worst - 1)) worst = ratio;
    }
    return worst;
  }

  const std::vector<double>& samples() const { return samples_; }

 private:
  double squares_ = 0;
  double g_sum_ = 0;
  std::vector<double> samples_;
};

// Index of the first sample from which every later sample lies within tolerance of target;
// the trace length if even the last one does not, -1 for an empty trace.
long settled_from(const std::vector<double>& trace, double target, double tolerance) {
  if (trace.empty() || !(target > 0)) return -1;
  long from = long(trace.size());
  for (long i = long(trace.size()) - 1; i >= 0; i--) {
    if (!(std::fabs(trace[i] / target - 1) <= tolerance)) break;
    from = i;
  }
  return from;
}

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) {
  char text[512];
  va_list args;
  va_start(args, pattern);
  vsnprintf(text, sizeof text, pattern, args);
  va_end(args);
  return text;
}

LoopSettings nominal(uint64_t seed) {
  LoopSettings settings;
  settings.seed = seed;
  return settings;
}

// Checks of the measurements themselves on signals with known answers
Outcome measures_case() {
  std::vector<std::string> misses;

  // Gaussian of 5 ps: G = 25 * 0.7979 / 5 = 3.99
  GainWindow window;
  std::mt19937_64 random(11);
  std::normal_distribution<double> gaussian(0.0, 5.0);
  for (int i = 0; i < 200000; i++) window.add(gaussian(random), 2.0);
  const double known = 25 * std::sqrt(2 / M_PI) / 5;
  if (std::fabs(window.loop_gain(25) / known - 1) > 0.02) misses.push_back("G of a 5 ps gaussian");

  // worst of g/G picks the far side whichever comes first
  GainWindow high_last, high_first;
  for (double g : {0.95, 1.12}) high_last.add(1, g);
  for (double g : {1.12, 0.95}) high_first.add(1, g);
  if (high_last.worst_ratio(1) != 1.12 || high_first.worst_ratio(1) != 1.12) misses.push_back("worst ratio");
  GainWindow low_last;
  for (double g : {1.05, 0.86}) low_last.add(1, g);
  if (low_last.worst_ratio(1) != 0.86) misses.push_back("worst ratio below");

  // settling: inside from index 3 on, a late excursion moves it, an empty trace or a bad target fails
  const std::vector<double> trace{0.5, 0.8, 1.2, 1.05, 0.95, 1.0};
  if (settled_from(trace, 1.0, 0.1) != 3) misses.push_back("settling index");
  std::vector<double> late = trace;
  late.push_back(1.3);
  if (settled_from(late, 1.0, 0.1) != long(late.size())) misses.push_back("late excursion");
  if (settled_from({}, 1.0, 0.1) != -1 || settled_from(trace, NAN, 0.1) != -1) misses.push_back("missing input");

  // an empty window gives no G
  GainWindow empty;
  if (!std::isnan(empty.loop_gain(25)) || !std::isnan(empty.g_mean())) misses.push_back("empty window");

  std::string figures = format("G of 5 ps gaussian %.3f (known %.3f)", window.loop_gain(25), known);
  for (const auto& miss : misses) figures += "; wrong: " + miss;
  return {misses.empty(), figures};
}

// The C++ loop filter and modulator against loop_filter and dsm, cycle by cycle
Outcome bit_true_case() {
  VerilatedContext filter_context, modulator_context;
  Vloop_filter rtl_filter(&filter_context);
  Vdsm rtl_modulator(&modulator_context);
  LoopFilter filter;
  Modulator modulator;
  std::mt19937_64 random(5);

  rtl_filter.rst_n = 0;
  rtl_modulator.rst_n = 0;
  rtl_filter.eval();
  rtl_modulator.eval();
  rtl_filter.rst_n = 1;
  rtl_modulator.rst_n = 1;

  const int cycles = 40000;
  int mismatches = 0, first = -1;
  uint16_t g_inv = 1200;
  int step = 0;
  for (int k = 0; k < cycles; k++) {
    const bool load = k < 2 || k == 20000;
    const uint32_t preset = k < 20000 ? 0x64A3D7 : 0xF81234;
    const bool early = (random() & 1) != 0;
    if (k % 997 == 0) g_inv = uint16_t(300 + random() % 60000);
    if (k % 5003 == 0) step = int(random() % 4);

    // inputs settle while the clock is low, then one rising edge
    rtl_filter.load = load;
    rtl_filter.preset = preset;
    rtl_filter.early = early;
    rtl_filter.beta = 7864;
    rtl_filter.alpha = 246;
    rtl_filter.g_inv = g_inv;
    rtl_filter.clk = 0;
    rtl_filter.eval();
    rtl_modulator.word = rtl_filter.word;
    rtl_modulator.step = step;
    rtl_modulator.clk = 0;
    rtl_modulator.eval();
    rtl_filter.clk = 1;
    rtl_modulator.clk = 1;
    rtl_filter.eval();
    rtl_modulator.eval();

    const uint32_t word = filter.clock(early, load, preset, 7864, 246, g_inv);
    modulator.clock(word, step);

    const bool same = rtl_filter.integral == filter.integral() && rtl_modulator.code == modulator.code()
                      && (int32_t(rtl_modulator.s << 8) >> 8) == modulator.s();
    if (!same) {
      mismatches++;
      if (first < 0) first = k;
    }
  }
  std::string figures = format("%d cycles, %d mismatches of integral, code or s", cycles, mismatches);
  if (first >= 0) figures += format(" (first at cycle %d)", first);
  return {mismatches == 0, figures};
}

// 1/g from the serial divider before the first enable, for presets on both sides of one and at the low rail
Outcome divider_case() {
  std::vector<std::string> misses;
  for (uint16_t preset : {uint16_t(0x3000), uint16_t(0x0C00), uint16_t(0x1000), uint16_t(0xFFFF), uint16_t(0x0101),
                          uint16_t(0x0100), uint16_t(0x0010)}) {
    EightTaps estimator(preset);
    const EstimatorInputs idle{false, 100, 100 << 16, 0};
    for (int k = 0; k < 80; k++) estimator.clock(idle);
    const uint16_t expected = preset <= 256 ? 0xFFFF : uint16_t((1u << 24) / preset);
    if (estimator.g() != preset || estimator.g_inv() != expected)
      misses.push_back(format("g_preset 0x%04X: g 0x%04X, 1/g 0x%04X, expected 0x%04X", preset, estimator.g(),
                              estimator.g_inv(), expected));
  }
  std::string figures = "1/g exact for 7 presets from 0x0010 to 0xFFFF";
  if (!misses.empty()) {
    figures = "";
    for (const auto& miss : misses) figures += (figures.empty() ? "" : "; ") + miss;
  }
  return {misses.empty(), figures};
}

struct TrackingRun {
  double sigma_ps, loop_gain, eight_ratio, eight_low, eight_high, one_ratio, one_tap_ratio, referenced_ratio;
  bool converged, failed, one_failed;
};

// Calibration from enable to the final step size and beyond; the ratios are of mean g over the
// last 80,000 cycles against G of the same cycles.
TrackingRun tracking_run(const LoopSettings& settings, double g_preset, bool observers) {
  const int adapt = 160000, window_start = 80000;
  EightTaps estimator(gain_code(g_preset));
  OneTap one_tap(gain_code(g_preset));
  ReferencedEstimator referenced(8, 1, g_preset, 8);
  Loop loop(settings, estimator);
  if (observers) {
    loop.watch(one_tap);
    loop.watch(referenced);
  }

  GainWindow eight, one, reference;
  double one_tap_sum = 0, one_tap_before_failure = NAN;
  int one_tap_samples = 0;
  for (int k = 0; k < kWarmUp + adapt; k++) {
    if (k == kWarmUp) {
      estimator.set_enable(true);
      one_tap.set_enable(true);
    }
    loop.cycle();
    // A failure reloads the taps from g preset, so the one-tap estimate is its tap before the failure.
    if (observers && k >= kWarmUp && std::isnan(one_tap_before_failure)) {
      const double tap = one_tap.taps()[0] / double(1 << 23);
      if (one_tap.failed()) {
        one_tap_before_failure = one_tap_samples ? one_tap_sum / one_tap_samples : NAN;
      } else if (k >= kWarmUp + window_start) {
        one_tap_sum += tap;
        one_tap_samples++;
      } else {
        one_tap_sum = tap;
        one_tap_samples = 1;
      }
    }
    if (k >= kWarmUp + window_start) {
      eight.add(loop.detector_input_ps(), to_gain(estimator.g()));
      one.add(loop.detector_input_ps(), to_gain(one_tap.g()));
      reference.add(loop.detector_input_ps(), referenced.sum());
    }
  }
  const double loop_gain = eight.loop_gain(settings.nkt_ps);
  double low = INFINITY, high = -INFINITY;
  for (double g : eight.samples()) {
    low = std::fmin(low, g / loop_gain);
    high = std::fmax(high, g / loop_gain);
  }
  const double one_tap_value = std::isnan(one_tap_before_failure) ? one_tap_sum / std::max(one_tap_samples, 1)
                                                                  : one_tap_before_failure;
  return {eight.sigma_ps(), loop_gain, eight.g_mean() / loop_gain, low, high, one.g_mean() / loop_gain,
          one_tap_value / loop_gain, reference.g_mean() / loop_gain, estimator.converged(), estimator.failed(),
          one_tap.failed()};
}

Outcome eight_tap_case(double pole_scale, double reference_jitter_ps, uint64_t seed) {
  LoopSettings settings = nominal(seed);
  settings.pole1_hz *= pole_scale;
  settings.pole2_hz *= pole_scale;
  settings.reference_jitter_ps = reference_jitter_ps;
  const TrackingRun run = tracking_run(settings, 3.0, false);
  const bool pass = std::fabs(run.eight_ratio - 1) <= 0.10 && run.converged && !run.failed;
  return {pass, format("g/G %.3f (samples %.3f to %.3f), G %.3f, sigma %.2f ps, converged %d, failed %d, "
                       "poles %.1f and %.1f MHz, reference %.0f ps rms",
                       run.eight_ratio, run.eight_low, run.eight_high, run.loop_gain, run.sigma_ps, run.converged,
                       run.failed, settings.pole1_hz / 1e6, settings.pole2_hz / 1e6, reference_jitter_ps)};
}

// Judged on the one-tap's own tap, unclamped, before any failure reloads it: the clamped g of a
// failed estimator reads the preset and says nothing about the filter.
Outcome one_tap_case(const TrackingRun& run) {
  const bool pass = run.one_tap_ratio < 0.8 && std::isfinite(run.one_tap_ratio);
  return {pass, format("one-tap tap %+.3f G (mean over the window, or before the failure; failed flag %d, clamped "
                       "g/G %.3f) against eight-tap %.3f on the same loop, G %.3f, nominal poles",
                       run.one_tap_ratio, run.one_failed, run.one_ratio, run.eight_ratio, run.loop_gain)};
}

Outcome referenced_case(const TrackingRun& run) {
  return {std::isfinite(run.referenced_ratio),
          format("referenced form g/G %.3f (FIR on s against e, 8 taps, mu 2^-8, watching the eight-tap loop), "
                 "G %.3f",
                 run.referenced_ratio, run.loop_gain)};
}

// g/G when the estimator trains with 2- and 4-code quantizer steps, recorded to show why training uses 1 code
Outcome coarse_steps_case() {
  std::string figures;
  bool finite = true;
  for (int step : {1, 2}) {
    LoopSettings settings = nominal(61);
    settings.step = step;
    EightTaps estimator(gain_code(2.0));
    Loop loop(settings, estimator);
    GainWindow window;
    for (int k = 0; k < kWarmUp + 100000; k++) {
      if (k == kWarmUp) estimator.set_enable(true);
      loop.cycle();
      if (k >= kWarmUp + 50000) window.add(loop.detector_input_ps(), to_gain(estimator.g()));
    }
    const double loop_gain = window.loop_gain(settings.nkt_ps);
    finite = finite && std::isfinite(window.g_mean() / loop_gain);
    figures += format("%s%d codes: g/G %.3f, G %.3f, sigma %.2f ps", figures.empty() ? "" : "; ", 1 << step,
                      window.g_mean() / loop_gain, loop_gain, window.sigma_ps());
  }
  return {finite, figures + " (second half of 100,000 cycles, nominal poles, reference 2 ps rms)"};
}

// The ring's free-running frequency ramps so that the lock code climbs 16 codes over 30,000 cycles,
// 50,000 cycles after enable. G before is from the 20,000 cycles ahead of the ramp, G during from the
// ramp and the 10,000 cycles after it.
struct DriftRun {
  double gain_before, gain_during, worst_before, worst_during, integral_moved;
};

DriftRun drift_run() {
  const int settle = 50000, ramp = 30000, hold = 10000;
  LoopSettings settings = nominal(21);
  EightTaps estimator(gain_code(3.0));
  Loop loop(settings, estimator);

  GainWindow before, during;
  double integral_start = 0;
  for (int k = 0; k < kWarmUp + settle + ramp + hold; k++) {
    if (k == kWarmUp) estimator.set_enable(true);
    const int since = k - kWarmUp - settle;
    if (since >= 0 && since <= ramp) loop.set_lock_code(settings.lock_code + 16.0 * since / ramp);
    if (since == 0) integral_start = loop.integral() / 65536.0;
    loop.cycle();
    if (since >= -20000 && since < 0) before.add(loop.detector_input_ps(), to_gain(estimator.g()));
    if (since >= 0) during.add(loop.detector_input_ps(), to_gain(estimator.g()));
  }
  const double gain_before = before.loop_gain(settings.nkt_ps);
  const double gain_during = during.loop_gain(settings.nkt_ps);
  return {gain_before, gain_during, during.worst_ratio(gain_before), during.worst_ratio(gain_during),
          loop.integral() / 65536.0 - integral_start};
}

// g against the loop's own G while the code drifts
Outcome drift_case(const DriftRun& run) {
  const bool pass = std::fabs(run.worst_during - 1) <= 0.10 && std::fabs(run.integral_moved - 16) < 1;
  return {pass, format("worst g/G %.3f over the ramp and after, G %.3f there against %.3f before the ramp, "
                       "integral moved %.2f codes",
                       run.worst_during, run.gain_during, run.gain_before, run.integral_moved)};
}

// the same run against G before the ramp: X and e must not run away with the drift
Outcome drift_runaway_case(const DriftRun& run) {
  const bool pass = std::fabs(run.worst_before - 1) <= 0.10 && std::fabs(run.integral_moved - 16) < 1;
  return {pass, format("worst g over the ramp and after %.3f of G before the ramp (%.3f)", run.worst_before,
                       run.gain_before)};
}

// Calibration converged, then frozen while the supply drops 5% over 2 ms: N*KT falls 10% and the
// lock code climbs 32 codes.
Outcome freeze_case() {
  const int converge = 80000, ramp = 100000, hold = 20000;
  LoopSettings settings = nominal(31);
  EightTaps estimator(gain_code(3.0));
  Loop loop(settings, estimator);

  GainWindow before, after;
  std::vector<int32_t> frozen_taps;
  uint16_t frozen_g = 0, frozen_g_inv = 0;
  int changes = 0;
  double worst_error_ps = 0, code_sum = 0;
  for (int k = 0; k < kWarmUp + converge + ramp + hold; k++) {
    if (k == kWarmUp) estimator.set_enable(true);
    const int since = k - kWarmUp - converge;
    if (since == 0) {
      estimator.set_freeze(true);
      frozen_taps = estimator.taps();
      frozen_g = estimator.g();
      frozen_g_inv = estimator.g_inv();
    }
    if (since >= 0 && since <= ramp) {
      loop.set_nkt_ps(settings.nkt_ps * (1 - 0.10 * since / ramp));
      loop.set_lock_code(settings.lock_code + 32.0 * since / ramp);
    }
    loop.cycle();

    if (since < 0 && since >= -20000) before.add(loop.detector_input_ps(), to_gain(estimator.g()));
    if (since >= 0) {
      if (estimator.taps() != frozen_taps || estimator.g() != frozen_g || estimator.g_inv() != frozen_g_inv)
        changes++;
      worst_error_ps = std::fmax(worst_error_ps, std::fabs(loop.detector_input_ps()));
    }
    if (since >= ramp) {
      after.add(loop.detector_input_ps(), to_gain(estimator.g()));
      code_sum += loop.code();
    }
  }
  const double gain_before = before.loop_gain(settings.nkt_ps);
  const double gain_after = after.loop_gain(loop.settings().nkt_ps);
  const double code_error = code_sum / hold - loop.settings().lock_code;
  const bool locked = worst_error_ps < 60 && after.sigma_ps() < 1.5 * before.sigma_ps() && std::fabs(code_error) < 1;
  const bool pass = changes == 0 && !frozen_taps.empty() && locked;
  return {pass, format("%d cycles with a changed tap, g or 1/g while frozen; largest detector input %.1f ps, "
                       "sigma %.2f then %.2f ps, mean code %+.2f from the new lock code; G %.3f then %.3f, "
                       "frozen g/G %.3f then %.3f",
                       changes, worst_error_ps, before.sigma_ps(), after.sigma_ps(), code_error, gain_before,
                       gain_after, to_gain(frozen_g) / gain_before, to_gain(frozen_g) / gain_after)};
}

// From enable, the time after which g stays within 10% of G, for a preset below and one above G,
// eight seeds each. G is from the second half of each 100,000-cycle run.
Outcome settling_case() {
  const int adapt = 100000;
  std::string figures;
  bool pass = true;
  for (double g_preset : {2.0, 5.0}) {
    std::vector<double> times;
    double ratio = 0;
    for (uint64_t seed = 41; seed < 49; seed++) {
      LoopSettings settings = nominal(seed);
      EightTaps estimator(gain_code(g_preset));
      Loop loop(settings, estimator);
      GainWindow tail;
      std::vector<double> trace;
      for (int k = 0; k < kWarmUp + adapt; k++) {
        if (k == kWarmUp) estimator.set_enable(true);
        loop.cycle();
        if (k >= kWarmUp) trace.push_back(to_gain(estimator.g()));
        if (k >= kWarmUp + adapt / 2) tail.add(loop.detector_input_ps(), to_gain(estimator.g()));
      }
      const double loop_gain = tail.loop_gain(settings.nkt_ps);
      const long index = settled_from(trace, loop_gain, 0.10);
      ratio = g_preset / loop_gain;
      times.push_back(index < 0 ? NAN : index == long(trace.size()) ? INFINITY : index * kCycleUs);
      pass = pass && index >= 0 && index * kCycleUs <= 400;
    }
    std::sort(times.begin(), times.end());
    figures += format("%sg_preset %.1f (about %.2f G): median %.0f us, worst %.0f us (", figures.empty() ? "" : "; ",
                      g_preset, ratio, (times[3] + times[4]) / 2, times.back());
    for (size_t i = 0; i < times.size(); i++) figures += format("%s%.0f", i ? " " : "", times[i]);
    figures += ")";
  }
  figures += "; quantizer step 1 code for training and tracking, nominal poles, reference 2 ps rms";
  return {pass, figures};
}

// Closed-loop -3 dB bandwidth with calibration on, from the cross-spectrum of the reference's own
// jitter and the divider's phase over 2^17 cycles after the estimator has converged
Outcome bandwidth_case(double reference_jitter_ps, uint64_t seed) {
  LoopSettings settings = nominal(seed);
  settings.reference_jitter_ps = reference_jitter_ps;
  EightTaps estimator(gain_code(3.0));
  Loop loop(settings, estimator);
  const int converge = 100000, window = 1 << 20;
  std::vector<double> reference, output;
  GainWindow gains;
  for (int k = 0; k < kWarmUp + converge + window; k++) {
    if (k == kWarmUp) estimator.set_enable(true);
    loop.cycle();
    if (k >= kWarmUp + converge) {
      reference.push_back(loop.reference_jitter_ps());
      output.push_back(loop.output_phase_ps());
      gains.add(loop.detector_input_ps(), to_gain(estimator.g()));
    }
  }
  double bandwidth = NAN;
  std::string problem;
  try {
    bandwidth = bandwidth_hz(welch(reference, output, settings.reference_hz, 1024)) / 1e6;
  } catch (const std::exception& error) {
    problem = std::string("; ") + error.what();
  }
  const bool pass = bandwidth >= 1.6 && bandwidth <= 2.4;
  return {pass, format("-3 dB at %.3f MHz (limit 1.6 to 2.4), g/G %.3f, beta %u, alpha %u, reference %.0f ps rms%s",
                       bandwidth, gains.g_mean() / gains.loop_gain(settings.nkt_ps), settings.beta, settings.alpha,
                       reference_jitter_ps, problem.c_str())};
}

// name, reason
std::map<std::string, std::string> read_misses(const char* path, bool& readable) {
  std::map<std::string, std::string> misses;
  std::ifstream file(path);
  readable = bool(file);
  std::string line;
  while (readable && std::getline(file, line)) {
    if (line.empty() || line[0] == '#') continue;
    std::istringstream fields(line);
    std::string name, reason;
    fields >> name;
    std::getline(fields, reason);
    if (reason.find_first_not_of(" \t") == std::string::npos) {
      std::printf("misses file: no reason given for %s\n", name.c_str());
      readable = false;
    }
    misses[name] = reason;
  }
  return misses;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    std::printf("usage: %s MISSES_FILE\n", argv[0]);
    return 2;
  }
  bool readable = false;
  const auto misses = read_misses(argv[1], readable);
  if (!readable) {
    std::printf("cannot read the misses file %s\n", argv[1]);
    return 2;
  }

  std::vector<std::pair<std::string, std::function<Outcome()>>> cases;
  cases.emplace_back("measures", measures_case);
  cases.emplace_back("bit_true", bit_true_case);
  cases.emplace_back("divider", divider_case);
  cases.emplace_back("eight_tap_poles_0p7", [] { return eight_tap_case(0.7, 2.0, 1); });
  cases.emplace_back("eight_tap_poles_1p0", [] { return eight_tap_case(1.0, 2.0, 2); });
  cases.emplace_back("eight_tap_poles_1p0_ref1ps", [] { return eight_tap_case(1.0, 1.0, 3); });
  cases.emplace_back("eight_tap_poles_1p3", [] { return eight_tap_case(1.3, 2.0, 4); });
  TrackingRun shared{};
  cases.emplace_back("one_tap", [&shared] {
    shared = tracking_run(nominal(51), 3.0, true);
    return one_tap_case(shared);
  });
  cases.emplace_back("referenced_form", [&shared] { return referenced_case(shared); });
  cases.emplace_back("coarse_steps", coarse_steps_case);
  DriftRun drift{};
  cases.emplace_back("drift", [&drift] {
    drift = drift_run();
    return drift_case(drift);
  });
  cases.emplace_back("drift_runaway", [&drift] { return drift_runaway_case(drift); });
  cases.emplace_back("bandwidth_ref1ps", [] { return bandwidth_case(1.0, 71); });
  cases.emplace_back("bandwidth_ref2ps", [] { return bandwidth_case(2.0, 72); });
  cases.emplace_back("freeze", freeze_case);
  cases.emplace_back("settling", settling_case);

  std::printf("G = N*KT*sqrt(2/pi)/sigma with N*KT = 25 ps a code, sigma the rms of the detector's input time "
              "difference over each case's window; jitter: reference 2 ps rms unless stated, detector 1 ps rms, "
              "ring 1.5 ps rms a reference cycle accumulating\n");

  int passed = 0, failed = 0, missed = 0;
  for (auto& [name, run] : cases) {
    const Outcome outcome = run();
    const bool listed = misses.count(name) != 0;
    if (outcome.pass && !listed) {
      passed++;
      std::printf("PASS %s: %s\n", name.c_str(), outcome.figures.c_str());
    } else if (outcome.pass) {
      failed++;
      std::printf("FAIL %s: %s (passes but is listed as a miss)\n", name.c_str(), outcome.figures.c_str());
    } else if (listed) {
      missed++;
      std::printf("MISS %s: %s (listed)\n", name.c_str(), outcome.figures.c_str());
    } else {
      failed++;
      std::printf("FAIL %s: %s\n", name.c_str(), outcome.figures.c_str());
    }
    std::fflush(stdout);
  }
  for (const auto& [name, reason] : misses) {
    bool known = false;
    for (const auto& entry : cases) known = known || entry.first == name;
    if (!known) {
      failed++;
      std::printf("FAIL misses file: no case named %s\n", name.c_str());
    }
  }
  std::printf("%d passed, %d failed, %d listed misses\n", passed, failed, missed);
  return failed == 0 ? 0 : 1;
}

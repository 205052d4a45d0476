#include "cases.h"

#include <algorithm>
#include <cmath>
#include <functional>

#include "bench_measure.h"
#include "dac.h"
#include "ring.h"
#include "pll.h"

namespace logicbench {

namespace {

// limits and windows in reference cycles
constexpr long kColdLimit = 50000;      // 1 ms: lock flag after reset, so that a late lock still gives a figure
constexpr long kLockLimitCycles = 1000; // 20 us, the specification's cold start
constexpr long kHold = 1280;            // 25.6 us of lock held after a lock
constexpr long kTrain = 50000;          // 1 ms of estimator training before a case acts on g
constexpr long kGainWindow = 25000;     // 500 us of detector inputs for one G
constexpr long kConvergeLimit = 150000; // 3 ms: enable to the converged flag
constexpr double kPeriodPs = 20000;
constexpr long kFreezeReturn = 10000;   // 200 us: unfreeze to the end of the freeze step's g window
constexpr long kTrainFinal = 70000;     // 1.4 ms: the estimator is at its final step size from 65,536 cycles
constexpr long kFreezeWindow = 15000;   // 300 us of detector inputs for each G of the freeze step

std::string name_of(const char* base, const paced::Blocks& blocks) { return std::string(base) + "_" + blocks.corner; }

// reset released, N written when it is not the reset value, then the lock flag
struct Start {
  long lock_cycle = -1;
  std::vector<bool> flags;
};

Start start(Loop& loop, int n, long limit) {
  Start result;
  loop.release();
  result.flags.push_back(loop.locked());
  loop.watch = [&](const paced::CycleView&) { result.flags.push_back(loop.locked()); };
  if (n != 16) loop.write(kN, uint16_t(n));
  loop.wait_lock(limit);
  loop.watch = nullptr;
  const double lock_us = lock_time_us(result.flags);
  if (std::isfinite(lock_us)) result.lock_cycle = std::lround(lock_us / kCycleUs);
  return result;
}

bool code_at_rail(int code) { return code == 0 || code == 255; }

}  // namespace

void cold_start(Tally& tally, const paced::Blocks& blocks, int n) {
  const std::string name = name_of(format("cold_start_n%d", n).c_str(), blocks);
  Loop loop(blocks);
  const Start started = start(loop, n, kColdLimit);
  if (started.lock_cycle < 0) {
    tally.check(name, false, "no lock flag within 1 ms of reset release");
    return;
  }
  const double lock_us = started.lock_cycle * kCycleUs;

  const uint16_t status = loop.read(kStatus);
  const int band = loop.read(kBand);
  const int code = loop.read(kCode);
  const int n_read = loop.read(kN);

  std::vector<double> phase_ps;
  loop.watch = [&](const paced::CycleView& view) { phase_ps.push_back(view.phase_error_s * 1e12); };
  const long unlocked = loop.run_counting_unlocked(kHold);
  loop.watch = nullptr;
  const long slips = count_errors(phase_ps, kPeriodPs);
  double worst_phase_ps = 0;
  for (double phase : phase_ps) worst_phase_ps = std::max(worst_phase_ps, std::fabs(phase));
  const uint16_t after = loop.read(kStatus);

  const bool pass = started.lock_cycle <= kLockLimitCycles && !(status & (kNError | kBiasTimedOut)) && n_read == n && band > 0 &&
                    band < 31 && !code_at_rail(code) && unlocked == 0 && slips == 0 && !(after & kLoss);
  tally.check(name, pass,
              format("lock %.2f us (limit 20), N reads %d, status 0x%03x, band %d (blocks file %d), code %d, then "
                     "%.1f us with %ld cycles unlocked, %ld count errors, worst phase error %.1f ps, loss of lock %d",
                     lock_us, n_read, status, band, blocks.lock.at(n).band, code,
                     kHold * kCycleUs, unlocked, slips, worst_phase_ps, (after & kLoss) != 0));
}

void first_step(Tally& tally, const paced::Blocks& blocks) {
  const std::string name = name_of("first_step", blocks);
  Loop loop(blocks);
  loop.release();

  // the step the loop filter applies in each of the first 100 cycles
  constexpr int kCycles = 100;
  std::vector<uint32_t> steps;
  std::vector<uint16_t> inverses;
  for (int k = 0; k < kCycles; k++) {
    steps.push_back(loop.logic().word_step());
    inverses.push_back(loop.logic().g_inverse());
    loop.run(1);
  }

  const uint32_t beta = loop.read(kBeta), alpha = loop.read(kAlpha), g_preset = loop.read(kGPreset);
  const int step_field = loop.read(kControl) >> 5 & 3;
  const int step_codes = step_field == 3 ? 2 : 1 << step_field;
  const uint32_t inverse = g_preset > 256 ? (1u << 24) / g_preset : 0xFFFF;
  const uint32_t expected = (uint64_t(beta) * inverse >> 12) + (uint64_t(alpha) * inverse >> 12);
  long right = 0, zero = 0, large = 0, inverse_right = 0;
  uint32_t smallest = UINT32_MAX, largest = 0;
  for (int k = 0; k < kCycles; k++) {
    right += steps[k] == expected;
    zero += steps[k] == 0;
    large += steps[k] >= 8 * expected;
    inverse_right += inverses[k] == inverse;
    smallest = std::min(smallest, steps[k]);
    largest = std::max(largest, steps[k]);
  }
  tally.check(name, expected > 0 && right == kCycles && inverse_right == kCycles,
              format("proportional step (beta + alpha)/g %.4f to %.4f codes against %.4f from beta %u, alpha %u, "
                     "g preset %.3f: right in %ld of %d cycles, zero in %ld, 8 or more times too large in %ld; "
                     "1/g right in %ld; quantizer step from reset %d code%s",
                     smallest / 65536.0, largest / 65536.0, expected / 65536.0, beta, alpha, g_preset / 4096.0, right,
                     kCycles, zero, large, inverse_right, step_codes, step_codes > 1 ? "s" : ""));
}

void failed_calibration(Tally& tally, const paced::Blocks& blocks) {
  // 400 ps rms of reference jitter flattens the detector's gain until G falls under g's lower
  // rail (256, 0.0625), while the lock detector's count and sum still see a locked loop
  constexpr double kJitterPs = 400;
  constexpr long kFailLimit = 100000;
  const std::string flag_name = name_of("failed_calibration_flag", blocks);
  const std::string hold_name = name_of("failed_calibration_hold", blocks);
  const std::string recover_name = name_of("failed_calibration_recover", blocks);
  Loop loop(blocks);
  if (start(loop, 16, kColdLimit).lock_cycle < 0) {
    for (const std::string& name : {flag_name, hold_name, recover_name})
      tally.check(name, false, "no lock flag within 1 ms of reset release");
    return;
  }

  // cause on: the estimator chases a G it cannot reach
  loop.pll().set_reference_jitter_ps(kJitterPs);
  loop.record(true);
  const long to_fail = loop.wait([&] { return loop.logic().failed(); }, kFailLimit);
  loop.run(kGainWindow);
  loop.record(false);
  const double jittered_gain = loop.gain();
  const uint16_t status = loop.read(kStatus);
  tally.check(flag_name, to_fail >= 0 && (status & kFailed),
              format("reference jitter %.0f ps rms, G %.4f against the rail 0.0625: failed %s, status 0x%03x",
                     kJitterPs, jittered_gain,
                     to_fail >= 0 ? format("after %.1f us", to_fail * kCycleUs).c_str() : "never within 2 ms",
                     status));
  if (to_fail < 0) {
    tally.check(hold_name, false, "not run: failed was never flagged");
    tally.check(recover_name, false, "not run: failed was never flagged");
    return;
  }

  // the loop on g preset
  loop.write(kStatus, kLoss);
  const uint16_t g = loop.read(kG), g_preset = loop.read(kGPreset);
  const uint16_t inverse = loop.logic().g_inverse();
  const uint16_t expected_inverse = uint16_t((1u << 24) / g_preset);
  const long unlocked = loop.run_counting_unlocked(kGainWindow);
  const uint16_t held = loop.read(kStatus);
  tally.check(hold_name,
              g == g_preset && inverse == expected_inverse && unlocked == 0 && !(held & kLoss) && (held & kFailed),
              format("g %.4f against g preset %.4f, 1/g %u against %u, then %.0f us with %ld cycles unlocked, loss "
                     "of lock %d, failed %d",
                     g / 4096.0, g_preset / 4096.0, inverse, expected_inverse, kGainWindow * kCycleUs, unlocked,
                     (held & kLoss) != 0, (held & kFailed) != 0));

  // cause gone, then the next enable
  loop.pll().set_reference_jitter_ps(2);
  loop.write(kControl, loop.control(kEnable));
  loop.write(kControl, loop.control(kEnable | kEstimator));
  const uint16_t cleared = loop.read(kStatus);
  const long to_converge = loop.wait([&] { return loop.logic().converged(); }, kConvergeLimit);
  loop.record(true);
  const long unlocked_after = loop.run_counting_unlocked(kGainWindow);
  loop.record(false);
  const double ratio = loop.read(kG) / 4096.0 / loop.gain();
  const uint16_t final_status = loop.read(kStatus);
  tally.check(recover_name,
              !(cleared & kFailed) && to_converge >= 0 && (final_status & kConverged) && !(final_status & kFailed) &&
                  unlocked_after == 0,
              format("jitter back to 2 ps and the estimator enabled again: failed %d, converged %s, then g/G %.3f "
                     "with %ld cycles unlocked",
                     (cleared & kFailed) != 0,
                     to_converge >= 0 ? format("after %.0f us", to_converge * kCycleUs).c_str() : "never within 3 ms",
                     ratio, unlocked_after));
}

void slip(Tally& tally, const paced::Blocks& blocks, double offset) {
  const std::string name = name_of(offset < 0 ? "slip_1_in_64_slow" : "slip_1_in_64_fast", blocks);
  constexpr long kLimit = 640;
  Loop loop(blocks);
  if (start(loop, 16, kColdLimit).lock_cycle < 0) {
    tally.check(name, false, "no lock flag within 1 ms of reset release");
    return;
  }
  const long unlocked = loop.run_counting_unlocked(kHold);
  loop.write(kStatus, kLoss);
  const uint16_t before = loop.read(kStatus);

  loop.pll().set_frequency_offset(offset);
  const long to_loss = loop.wait([&] { return loop.logic().loss_of_lock(); }, kLimit);
  const uint16_t status = loop.read(kStatus);
  tally.check(name, unlocked == 0 && !(before & kLoss) && to_loss >= 0 && (status & kLoss),
              format("ring frequency offset %+.4f after %.1f us of lock (%ld cycles unlocked): loss of lock %s, "
                     "status 0x%03x",
                     offset, kHold * kCycleUs, unlocked,
                     to_loss >= 0 ? format("after %.2f us", to_loss * kCycleUs).c_str() : "not within 12.8 us",
                     status));
}

void relock_frozen(Tally& tally, const paced::Blocks& blocks) {
  const std::string search_name = name_of("relock_frozen_search", blocks);
  const std::string hold_name = name_of("relock_frozen_taps", blocks);
  Loop loop(blocks);
  if (start(loop, 16, kColdLimit).lock_cycle < 0) {
    tally.check(search_name, false, "no lock flag within 1 ms of reset release");
    tally.check(hold_name, false, "no lock flag within 1 ms of reset release");
    return;
  }
  loop.run(kTrain);
  loop.write(kControl, loop.control(kEnable | kEstimator | kFreeze));
  loop.run(64);
  const std::vector<double> taps = loop.logic().taps();
  const uint16_t g = loop.read(kG);
  const uint16_t inverse = loop.logic().g_inverse();
  const int band_before = loop.read(kBand);

  long changed = 0;
  bool searched = false;
  loop.watch = [&](const paced::CycleView&) {
    changed += loop.logic().taps() != taps || loop.logic().g() != g || loop.logic().g_inverse() != inverse;
    searched = searched || loop.logic().state() == 2;
  };
  loop.write(kN, 20);
  const long to_drop = loop.wait([&] { return !loop.locked(); }, 4);
  const long to_lock = to_drop >= 0 ? loop.wait_lock(kColdLimit) : -1;
  const long unlocked = to_lock >= 0 ? loop.run_counting_unlocked(kHold) : 0;
  loop.watch = nullptr;
  const int band_after = loop.read(kBand);
  const uint16_t g_after = loop.read(kG);

  tally.check(search_name, searched && to_lock >= 0 && to_lock <= kLockLimitCycles && unlocked == 0,
              format("frozen at N = 16 after %.0f us of training, N = 20 written: band search %s, band %d to %d "
                     "(blocks file %d), lock %s, then %ld cycles unlocked in %.1f us",
                     kTrain * kCycleUs, searched ? "ran" : "did not run", band_before, band_after,
                     blocks.lock.at(20).band,
                     to_lock >= 0 ? format("after %.2f us (limit 20)", to_lock * kCycleUs).c_str()
                                  : "not within 1 ms",
                     unlocked, kHold * kCycleUs));
  tally.check(hold_name, changed == 0 && g_after == g,
              format("taps, g and 1/g differ from the frozen values in %ld cycles of the relock; g %.4f frozen, "
                     "%.4f after, 1/g %u frozen",
                     changed, g / 4096.0, g_after / 4096.0, inverse));
}

void beat(Tally& tally, const paced::Blocks& blocks, bool slow) {
  // The ring is cut off from the DAC (N*KT scaled to 0 about code 128) on N = 16's band, held, and
  // offset to 3% below or above 800 MHz, so the loop beats at 3% from reset on and can never follow.
  const std::string name = name_of(slow ? "beat_3pct_slow" : "beat_3pct_fast", blocks);
  constexpr long kRun = 5000;
  const int band = blocks.lock.at(16).band;
  const paced::Ring ring(blocks, band);
  const paced::Dac dac(blocks.nominal);
  double slope = 0;
  const double ring_hz = ring.hz(dac.volts(128), &slope);
  const double target_hz = 16 * 50e6 * (slow ? 0.97 : 1.03);
  const double offset = target_hz / ring_hz - 1;

  Loop loop(blocks);
  loop.pll().set_nkt_scale(0);
  loop.pll().set_frequency_offset(offset);
  loop.release();
  loop.write(kBand, uint16_t(band));
  loop.write(kControl, loop.control(kEnable | kEstimator | kManualBand));
  long locked = 0, tracking = 0;
  loop.watch = [&](const paced::CycleView&) {
    locked += loop.locked();
    tracking += loop.logic().state() == 4;
  };
  loop.run(kRun);
  loop.watch = nullptr;
  tally.check(name, locked == 0 && tracking > 0,
              format("band %d held, ring at %.1f MHz for every code against 800: lock flag set in %ld of %ld cycles "
                     "(%.0f us), %ld of them in tracking",
                     band, target_hz / 1e6, locked, kRun, kRun * kCycleUs, tracking));
}

void drift(Tally& tally, const paced::Blocks& blocks) {
  // While the code ramps, the detector's input sits off zero to drive the integral, which lowers
  // 2 p(0). The estimator's high-pass is there to ignore the ramp, so g is held to the G of the
  // loop at rest just before it, and the ramp's own G is printed beside it.
  const std::string name = name_of("drift_16_codes", blocks);
  constexpr long kDrift = 30000;  // 600 us
  Loop loop(blocks);
  if (start(loop, 16, kColdLimit).lock_cycle < 0) {
    tally.check(name, false, "no lock flag within 1 ms of reset release");
    return;
  }
  loop.run(kTrain);
  loop.record(true);
  loop.run(kGainWindow);
  loop.record(false);
  const double gain = loop.gain();
  loop.write(kStatus, kLoss);
  const double code_before = loop.logic().integral_codes();

  std::vector<double> g;
  loop.watch = [&](const paced::CycleView&) { g.push_back(loop.logic().g() / 4096.0); };
  loop.pll().drift_lock_code(16, kDrift * kCycleUs * 1e-6);
  loop.record(true);
  const long unlocked = loop.run_counting_unlocked(kDrift);
  loop.record(false);
  loop.watch = nullptr;
  const double ramp_gain = loop.gain();
  const double code_after = loop.logic().integral_codes();
  const uint16_t status = loop.read(kStatus);

  const double worst = worst_error(g, gain);
  const auto [low, high] = std::minmax_element(g.begin(), g.end());
  tally.check(name, unlocked == 0 && !(status & kLoss) && worst <= 0.1,
              format("lock code %.1f to %.1f over %.0f us with the estimator on: %ld cycles unlocked, loss of lock "
                     "%d, g/G %.3f to %.3f (G %.3f at rest before the ramp, limit 10%%; G over the ramp %.3f)",
                     code_before, code_after, kDrift * kCycleUs, unlocked, (status & kLoss) != 0, *low / gain,
                     *high / gain, gain, ramp_gain));
}

void illegal_n(Tally& tally, const paced::Blocks& blocks) {
  Loop loop(blocks);
  const bool started = start(loop, 16, kColdLimit).lock_cycle >= 0;
  for (int n : {11, 21, 0, 31}) {
    const std::string name = name_of(format("illegal_n_%d", n).c_str(), blocks);
    if (!started) {
      tally.check(name, false, "no lock flag within 1 ms of reset release");
      continue;
    }
    loop.write(kN, uint16_t(n));
    const uint16_t status = loop.read(kStatus);
    const int n_read = loop.read(kN);
    const int ratio = loop.logic().divide_ratio();
    const long unlocked = loop.run_counting_unlocked(256);
    loop.write(kStatus, kNError);
    const uint16_t cleared = loop.read(kStatus);
    tally.check(name,
                (status & kNError) && n_read == 16 && ratio == 16 && unlocked == 0 && !(cleared & kLoss) &&
                    !(cleared & kNError) && (cleared & kLock),
                format("N error %d, N reads %d, divider at %d, %ld cycles unlocked in 5.1 us, loss of lock %d, N "
                       "error after write 1 %d",
                       (status & kNError) != 0, n_read, ratio, unlocked, (cleared & kLoss) != 0,
                       (cleared & kNError) != 0));
  }
}

void loss_and_recovery(Tally& tally, const paced::Blocks& blocks) {
  const std::string name = name_of("loss_and_recovery", blocks);
  constexpr double kStep = 0.05;
  Loop loop(blocks);
  if (start(loop, 16, kColdLimit).lock_cycle < 0) {
    tally.check(name, false, "no lock flag within 1 ms of reset release");
    return;
  }
  loop.run(kHold);
  loop.write(kStatus, kLoss);
  const uint16_t before = loop.read(kStatus);

  loop.pll().set_frequency_offset(kStep);
  const long to_loss = loop.wait([&] { return !loop.locked(); }, kHold);
  const long to_lock = to_loss >= 0 ? loop.wait_lock(kColdLimit) : -1;
  const int band = loop.read(kBand);
  const uint16_t status = loop.read(kStatus);
  loop.write(kStatus, kLoss);
  const uint16_t cleared = loop.read(kStatus);
  tally.check(name,
              !(before & kLoss) && to_loss >= 0 && to_lock >= 0 && to_lock <= kLockLimitCycles && (status & kLoss) &&
                  (status & kLock) &&
                  !(cleared & kLoss) && (cleared & kLock),
              format("ring frequency stepped %+.0f%%: lock dropped %s, back %s on band %d, loss of lock %d, and %d "
                     "after write 1 with lock %d",
                     kStep * 100, to_loss >= 0 ? format("after %.2f us", to_loss * kCycleUs).c_str() : "never",
                     to_lock >= 0 ? format("%.2f us later (limit 20)", to_lock * kCycleUs).c_str() : "never within 1 ms",
                     band,
                     (status & kLoss) != 0, (cleared & kLoss) != 0, (cleared & kLock) != 0));
}

void converged_flag(Tally& tally, const paced::Blocks& blocks, double preset_ratio) {
  const std::string name = name_of(format("converged_flag_from_%.1f", preset_ratio).c_str(), blocks);
  constexpr long kRun = 125000;  // 2.5 ms, past the final step size and four stable windows
  constexpr long kTail = kGainWindow;
  Loop loop(blocks);
  loop.release();
  loop.write(kControl, loop.control(kEnable));
  if (loop.wait_lock(kColdLimit) < 0) {
    tally.check(name, false, "no lock flag within 1 ms of reset release");
    return;
  }

  // G with the taps on g preset, then the preset moved off it
  loop.record(true);
  loop.run(kGainWindow);
  loop.record(false);
  const double first_gain = loop.gain();
  loop.write(kGPreset, uint16_t(std::lround(preset_ratio * first_gain * 4096)));
  loop.run(64);

  std::vector<double> g;
  std::vector<bool> converged;
  loop.watch = [&](const paced::CycleView&) {
    g.push_back(loop.logic().g() / 4096.0);
    converged.push_back(loop.logic().converged());
    if (long(g.size()) == kRun - kTail) loop.record(true);
  };
  loop.write(kControl, loop.control(kEnable | kEstimator));
  const long unlocked = loop.run_counting_unlocked(kRun - 1);
  loop.watch = nullptr;
  loop.record(false);
  const double gain = loop.gain();

  const FlagCheck check = flag_outside(converged, g, gain, 0.1);
  const double first_set = lock_time_us(converged);
  const std::string when =
      std::isfinite(first_set)
          ? format("first set at %.0f us with g/G %.3f", first_set, g[std::lround(first_set / kCycleUs)] / gain)
          : format("never set within %.1f ms", kRun * kCycleUs / 1000);
  const std::string outside =
      check.first >= 0 ? format(" (first at %.0f us, g/G %.3f)", check.first * kCycleUs, g[check.first] / gain) : "";
  tally.check(name, check.violations == 0 && std::isfinite(first_set),
              format("g preset %.2f of G %.3f: converged %s, set outside 10%% in %ld cycles%s; G over the last %.0f "
                     "us %.3f, g/G there %.3f, %ld cycles unlocked",
                     preset_ratio, first_gain, when.c_str(), check.violations, outside.c_str(), kTail * kCycleUs, gain,
                     g.back() / gain, unlocked));
}

namespace {

// one freeze, N*KT scale and unfreeze: G before and after, g frozen, and g's mean over the window
struct FreezeRun {
  double old_gain = 0, new_gain = 0, g_frozen = 0, g_mean = 0;
  long unlocked = 0;
  bool locked = false;
};

FreezeRun freeze_run(const paced::Blocks& blocks, int seed, double jitter_ps, double scale) {
  FreezeRun run;
  Loop loop(blocks, seed);
  loop.pll().set_reference_jitter_ps(jitter_ps);
  if (start(loop, 16, kColdLimit).lock_cycle < 0) return run;
  run.locked = true;
  loop.run(kTrainFinal);
  loop.record(true);
  loop.run(kFreezeWindow);
  loop.record(false);
  run.old_gain = loop.gain();

  loop.write(kControl, loop.control(kEnable | kEstimator | kFreeze));
  run.g_frozen = loop.read(kG) / 4096.0;
  loop.pll().set_nkt_scale(scale);
  loop.record(true);
  loop.run(kFreezeWindow);
  loop.record(false);
  run.new_gain = loop.gain();

  double g_sum = 0;
  long samples = 0;
  loop.watch = [&](const paced::CycleView&) {
    if (samples++ >= kFreezeReturn / 2) g_sum += loop.logic().g() / 4096.0;
  };
  loop.write(kControl, loop.control(kEnable | kEstimator));
  run.unlocked = loop.run_counting_unlocked(kFreezeReturn - 1);
  loop.watch = nullptr;
  run.g_mean = g_sum / (kFreezeReturn - kFreezeReturn / 2);
  return run;
}

}  // namespace

void freeze_step(Tally& tally, const paced::Blocks& blocks) {
  // With 2 ps of reference jitter the detector's input is mostly the loop's own dither, which
  // scales with KT, so G hardly follows N*KT. 10 ps lets the step move G by about 10%.
  constexpr double kScale = 0.9;
  constexpr double kJitterPs = 10;
  constexpr double kLeastMove = 0.05;
  constexpr int kSeeds = 16;
  const std::string name = name_of("freeze_step_10pct", blocks);

  // g's move is taken against its own frozen value, so that a standing bias of the estimator
  // does not decide which G it is nearer. g wanders at the first step sizes by as much as the
  // step itself, so both moves are averaged over seeds.
  double g_move = 0, gain_move = 0;
  long unlocked = 0;
  for (int seed = 1; seed <= kSeeds; seed++) {
    const FreezeRun run = freeze_run(blocks, seed, kJitterPs, kScale);
    if (!run.locked) {
      tally.check(name, false, format("no lock flag within 1 ms of reset release (seed %d)", seed));
      return;
    }
    g_move += (run.g_mean / run.g_frozen - 1) / kSeeds;
    gain_move += (run.new_gain / run.old_gain - 1) / kSeeds;
    unlocked += run.unlocked;
  }

  const double share = g_move / gain_move;
  tally.check(name, std::fabs(gain_move) >= kLeastMove && share > 0.5 && unlocked == 0,
              format("reference jitter %.0f ps, N*KT down 10%% under freeze, seeds 1 to %d on average: G moved "
                     "%+.1f%% (at least %.0f%% needed), g's mean from %.0f to %.0f us after unfreeze %+.1f%% from "
                     "its frozen value, %.2f of G's move (more than half needed); %ld cycles unlocked",
                     kJitterPs, kSeeds, gain_move * 100, kLeastMove * 100, kFreezeReturn / 2 * kCycleUs,
                     kFreezeReturn * kCycleUs, g_move * 100, share, unlocked));
}

namespace {

// what a run from reset on a ring out of reach left behind
struct Unreached {
  long first_track = -1, first_loss = -1, searches = 0, locked = 0, search_cycles = 0;
  std::vector<long> search_starts;
};

Unreached run_unreached(Loop& loop, long cycles) {
  Unreached run;
  int last_state = -1;
  loop.watch = [&](const paced::CycleView&) {
    const long k = loop.cycle();
    const int state = loop.logic().state();
    if (state == 4 && run.first_track < 0) run.first_track = k;
    if (loop.logic().loss_of_lock() && run.first_loss < 0) run.first_loss = k;
    if (state == 2 && last_state != 2) run.search_starts.push_back(k);
    run.locked += loop.locked();
    last_state = state;
  };
  loop.run(cycles);
  loop.watch = nullptr;
  run.searches = long(run.search_starts.size());
  if (run.searches >= 3) run.search_cycles = (run.search_starts.back() - run.search_starts[1]) / (run.searches - 2);
  return run;
}

}  // namespace

void lock_never_comes(Tally& tally, const paced::Blocks& blocks, bool slow) {
  // Slow: band 31 runs 15% under 800 MHz at code 255. Fast: band 0 runs 10% over it at code 0.
  const std::string name = name_of(slow ? "lock_never_comes_slow" : "lock_never_comes_fast", blocks);
  constexpr long kRun = 10000;
  constexpr long kGiveUp = 4 * 64;
  const double offset = slow ? 0.85 * 800 / blocks.nominal.ring_mhz.at(31).back() - 1
                             : 1.1 * 800 / blocks.nominal.ring_mhz.at(0).front() - 1;
  Loop loop(blocks);
  loop.pll().set_frequency_offset(offset);
  loop.release();
  const Unreached run = run_unreached(loop, kRun);
  const uint16_t status = loop.read(kStatus);
  const int band = loop.read(kBand);

  const long to_loss = run.first_loss >= 0 && run.first_track >= 0 ? run.first_loss - run.first_track : -1;
  const uint16_t end_flag = slow ? kTopBandSlow : kBottomBandFast;
  const uint16_t other_flag = slow ? kBottomBandFast : kTopBandSlow;
  tally.check(name,
              to_loss >= 0 && to_loss <= kGiveUp + 2 && run.searches >= 6 && run.locked == 0 && (status & kLoss) &&
                  (status & end_flag) && !(status & other_flag) && band == (slow ? 31 : 0),
              format("ring %+.1f%%, N = 16, %.0f us from reset: loss of lock %ld cycles into the first tracking "
                     "(four windows %ld), %ld band searches begun, one every %ld cycles (%.1f us) after the first "
                     "relock, lock flag set in %ld cycles, band %d, status 0x%03x",
                     offset * 100, kRun * kCycleUs, to_loss, kGiveUp, run.searches, run.search_cycles,
                     run.search_cycles * kCycleUs, run.locked, band, status));
}

void search_end_locked(Tally& tally, const paced::Blocks& blocks) {
  // band 31 runs 5% under 800 MHz at code 128, so the search ends there counting slow and the
  // loop locks higher up the DAC, from the integral's high start
  const std::string name = name_of("search_end_flag_locked", blocks);
  const paced::Ring ring(blocks, 31);
  const paced::Dac dac(blocks.nominal);
  double slope = 0;
  const double offset = 800e6 / 1.05 / ring.hz(dac.volts(128), &slope) - 1;
  Loop loop(blocks);
  loop.pll().set_frequency_offset(offset);
  const Start started = start(loop, 16, kColdLimit);
  const uint16_t status = loop.read(kStatus);
  const int band = loop.read(kBand), code = loop.read(kCode);
  const long unlocked = started.lock_cycle >= 0 ? loop.run_counting_unlocked(kHold) : 0;
  tally.check(name,
              started.lock_cycle >= 0 && started.lock_cycle <= kLockLimitCycles && band == 31 && !code_at_rail(code) &&
                  (status & kTopBandSlow) && !(status & kBottomBandFast) && unlocked == 0,
              format("ring %+.1f%%: lock %s, band %d, code %d, status 0x%03x, then %ld cycles unlocked in %.1f us",
                     offset * 100,
                     started.lock_cycle >= 0 ? format("%.2f us (limit 20)", started.lock_cycle * kCycleUs).c_str()
                                             : "not within 1 ms",
                     band, code, status, unlocked, kHold * kCycleUs));
}

void converged_with_failed(Tally& tally, const paced::Blocks& blocks) {
  // calibrated, then 400 ps of reference jitter drives g to its rail; status is read every cycle
  // At the final step size g takes several milliseconds to fall to its rail.
  constexpr double kJitterPs = 400;
  constexpr long kFailLimit = 500000;
  const std::string name = name_of("converged_cleared_when_failed", blocks);
  Loop loop(blocks);
  if (start(loop, 16, kColdLimit).lock_cycle < 0) {
    tally.check(name, false, "no lock flag within 1 ms of reset release");
    return;
  }
  const long to_converge = loop.wait([&] { return loop.logic().converged(); }, kConvergeLimit);
  const uint16_t before = loop.read(kStatus);

  loop.pll().set_reference_jitter_ps(kJitterPs);
  long reads = 0, failed_reads = 0, both_shown = 0, both_inside = 0, after_fail = -1;
  for (long k = 0; k < kFailLimit + kGainWindow && (after_fail < 0 || k < after_fail + kGainWindow); k++) {
    const uint16_t status = loop.read(kStatus);
    reads++;
    both_inside += loop.logic().converged() && loop.logic().failed();
    if (status & kFailed) {
      failed_reads++;
      if (after_fail < 0) after_fail = k;
    }
    both_shown += (status & kFailed) && (status & kConverged);
  }
  tally.check(name, to_converge >= 0 && (before & kConverged) && failed_reads > 0 && both_shown == 0,
              format("converged %s (status 0x%03x), then %.0f ps of reference jitter: failed shown in %ld of %ld "
                     "status reads, %ld of them with converged (the estimator's own flags both set in %ld cycles)",
                     to_converge >= 0 ? format("after %.0f us", to_converge * kCycleUs).c_str() : "never within 3 ms",
                     before, kJitterPs, failed_reads, reads, both_shown, both_inside) +
                  (after_fail >= 0 ? format(", failed first shown %.0f us after the jitter rose", after_fail * kCycleUs)
                                   : ""));
}

namespace {

// one relock to a new N with calibration on: its time, converged through it, and g/G after it
struct NewN {
  long to_lock = -1;
  bool searched = false;
  long converged_shown = 0;    // status reads with converged from the write to 2100 cycles after lock
  double g_kept = 0;           // g at the new lock, before the estimator restarts
  double gain_block = 0, gain_model = 0, g_late = 0;
  long unlocked = 0;
};

NewN relock_to(Loop& loop, int n, long window_start, long window_end) {
  NewN result;
  loop.watch = [&](const paced::CycleView&) { result.searched = result.searched || loop.logic().state() == 2; };
  loop.write(kN, uint16_t(n));
  const long start = loop.cycle();
  if (loop.wait([&] { return !loop.locked(); }, 4) < 0) return result;
  while (!loop.locked() && loop.cycle() - start < kColdLimit)
    result.converged_shown += (loop.read(kStatus) & kConverged) != 0;
  loop.watch = nullptr;
  if (!loop.locked()) return result;
  result.to_lock = loop.cycle() - start;
  result.g_kept = loop.logic().g() / 4096.0;

  double g_sum = 0;
  long g_samples = 0;
  loop.watch = [&](const paced::CycleView&) {
    if (loop.cycle() - start - result.to_lock >= window_end - 1000) {
      g_sum += loop.logic().g() / 4096.0;
      g_samples++;
    }
  };
  // the estimator is held off for 2048 cycles after lock, and converged must stay hidden there too
  constexpr long kHeldOff = 2100;
  for (long k = 0; k < kHeldOff; k++) {
    result.converged_shown += (loop.read(kStatus) & kConverged) != 0;
    result.unlocked += !loop.locked();
  }
  result.unlocked += loop.run_counting_unlocked(window_start - kHeldOff);
  loop.record(true);
  result.unlocked += loop.run_counting_unlocked(window_end - window_start);
  loop.record(false);
  loop.watch = nullptr;
  result.gain_block = loop.gain_at(loop.blocks().lock.at(n).nkt_ps);
  result.gain_model = loop.gain();
  result.g_late = g_sum / std::max(1L, g_samples);
  return result;
}

}  // namespace

void relock_new_n(Tally& tally, const paced::Blocks& blocks) {
  // The loop's bandwidth goes as G/g and is 2.0 MHz at g = G, so 1.6 to 2.4 MHz is G/g from 0.8
  // to 1.2. G at the new N is the blocks file's N*KT there times Kbpd over 200 to 400 us after
  // the lock flag, and g is its mean over the last 20 us of that window.
  constexpr long kWindowStart = 10000, kWindowEnd = 20000;
  constexpr double kLowBandwidthMhz = 1.6, kHighBandwidthMhz = 2.4, kBandwidthMhz = 2.0;
  const std::string first_name = name_of("relock_new_n_16_to_20", blocks);
  const std::string second_name = name_of("relock_new_n_20_to_16", blocks);
  Loop loop(blocks);
  if (start(loop, 16, kColdLimit).lock_cycle < 0) {
    for (const std::string& name : {first_name, second_name})
      tally.check(name, false, "no lock flag within 1 ms of reset release");
    return;
  }
  loop.run(kTrainFinal);
  const long to_converge = loop.wait([&] { return loop.logic().converged() && !loop.logic().failed(); },
                                     kConvergeLimit);
  loop.record(true);
  loop.run(kFreezeWindow);
  loop.record(false);
  const long trained = kTrainFinal + (to_converge >= 0 ? to_converge : kConvergeLimit) + kFreezeWindow;
  const double trained_ratio = loop.read(kG) / 4096.0 / loop.gain_at(blocks.lock.at(16).nkt_ps);
  const uint16_t trained_status = loop.read(kStatus);

  int from = 16;
  for (int n : {20, 16}) {
    const std::string& name = n == 20 ? first_name : second_name;
    const NewN run = relock_to(loop, n, kWindowStart, kWindowEnd);
    if (run.to_lock < 0) {
      tally.check(name, false, format("N %d to %d: no lock flag within 1 ms of the write", from, n));
      from = n;
      continue;
    }
    const double bandwidth = kBandwidthMhz * run.gain_block / run.g_late;
    const double kept_bandwidth = kBandwidthMhz * run.gain_block / run.g_kept;
    tally.check(name,
                run.searched && run.converged_shown == 0 && run.unlocked == 0 && bandwidth >= kLowBandwidthMhz &&
                    bandwidth <= kHighBandwidthMhz,
                format("N %d to %d after %.1f ms of training (g/G %.3f, status 0x%03x before the first change): band "
                       "search %s, lock after %.2f us, converged shown in %ld status reads up to 42 us after it; g "
                       "kept %.3f, "
                       "G %.3f from the blocks file's N*KT %.2f ps (%.3f from the model's), so %.2f MHz if g stayed; "
                       "g %.3f at 380 to 400 us, %.0f%% of the way from g kept to G, g/G %.3f, %.2f MHz (1.6 to 2.4); "
                       "%ld cycles unlocked",
                       from, n, trained * kCycleUs / 1000, trained_ratio, trained_status,
                       run.searched ? "ran" : "did not run", run.to_lock * kCycleUs, run.converged_shown, run.g_kept,
                       run.gain_block, blocks.lock.at(n).nkt_ps, run.gain_model, kept_bandwidth, run.g_late,
                       100 * (run.g_late - run.g_kept) / (run.gain_block - run.g_kept), run.g_late / run.gain_block,
                       bandwidth, run.unlocked));
    from = n;
  }
}

}  // namespace logicbench

namespace logicbench {

namespace {

// the blocks with the ring's start-up table replaced, sampled every 0.1 us to 30 us
paced::Blocks with_start(const paced::Blocks& blocks, const std::function<double(double)>& ratio) {
  paced::Blocks changed = blocks;
  changed.has_ring_start = true;
  changed.ring_start_us.clear();
  changed.ring_start_ratio.clear();
  for (int k = 0; k <= 300; k++) {
    changed.ring_start_us.push_back(0.1 * k);
    changed.ring_start_ratio.push_back(k == 300 ? 1.0 : ratio(0.1 * k));
  }
  return changed;
}

// the cycle from reset release at which the sequencer first leaves bias start, -1 if it has not
struct BiasStart {
  long end_cycle = -1;
  long lock_cycle = -1;
};

BiasStart cold_start_watched(Loop& loop, int n, long limit) {
  BiasStart result;
  loop.release();
  loop.watch = [&](const paced::CycleView&) {
    if (result.end_cycle < 0 && loop.logic().state() > 1) result.end_cycle = loop.cycle();
  };
  if (n != 16) loop.write(kN, uint16_t(n));
  result.lock_cycle = loop.wait_lock(limit);
  if (result.lock_cycle >= 0) result.lock_cycle = loop.cycle();
  loop.watch = nullptr;
  return result;
}

}  // namespace

void slow_bias(Tally& tally, const paced::Blocks& blocks) {
  // The ring starts 25% fast and settles with a time constant of 2 us, within 1% only 6.4 us after
  // bias_en. Band search must wait until the ring is within 5% and end on the band of the settled
  // ring (the blocks file's lock band at code 128); the old 64-cycle bias start left it 13% fast.
  const std::string name = name_of("slow_bias", blocks);
  constexpr int kN16 = 16;
  const paced::Blocks slow = with_start(blocks, [](double us) { return us < 0.3 ? 0.0 : 1 + 0.25 * std::exp(-us / 2); });
  Loop loop(slow);
  const BiasStart run = cold_start_watched(loop, kN16, kColdLimit);
  const double end_us = run.end_cycle * kCycleUs;
  const double fast_pct = run.end_cycle >= 0 ? 100 * (slow.ring_start_at(end_us) - 1) : NAN;
  const uint16_t status = loop.read(kStatus);
  const int band = loop.read(kBand);
  const long unlocked = run.lock_cycle >= 0 ? loop.run_counting_unlocked(kHold) : -1;
  tally.check(name,
              run.end_cycle >= 0 && fast_pct < 5 && run.lock_cycle >= 0 && band == blocks.lock.at(kN16).band &&
                  unlocked == 0 && !(status & (kBiasTimedOut | kLoss)),
              format("N = 16, bias start ends %.2f us after reset release with the ring %+.2f%% off settled (at "
                     "most 5%%), lock %.2f us, band %d (blocks file %d), status 0x%03x, then %ld of %ld cycles "
                     "unlocked",
                     end_us, fast_pct, run.lock_cycle * kCycleUs, band, blocks.lock.at(kN16).band, status, unlocked,
                     kHold));
}

void bias_never_settles(Tally& tally, const paced::Blocks& blocks) {
  // The ring swings 6% either way with a period of two count windows until 30 us, so no two
  // successive counts agree. Bias start must time out after eight windows (512 cycles), set status
  // bit 11, and go on to band search and a lock once the ring has settled.
  const std::string name = name_of("bias_never_settles", blocks);
  constexpr double kSwingUs = 2.56;
  const paced::Blocks swinging =
      with_start(blocks, [](double us) { return us < 0.3 ? 0.0 : 1 + 0.06 * std::sin(2 * M_PI * us / kSwingUs); });
  Loop loop(swinging);
  const BiasStart run = cold_start_watched(loop, 16, kColdLimit);
  const uint16_t status = loop.read(kStatus);
  const int band = loop.read(kBand);
  tally.check(name,
              run.end_cycle >= 512 && run.end_cycle <= 520 && (status & kBiasTimedOut) && run.lock_cycle >= 0 &&
                  band == blocks.lock.at(16).band,
              format("N = 16, bias start ends %ld cycles after reset release (time-out 512), status 0x%03x with "
                     "bit 11 %s, lock %.2f us, band %d (blocks file %d)",
                     run.end_cycle, status, status & kBiasTimedOut ? "set" : "clear", run.lock_cycle * kCycleUs, band,
                     blocks.lock.at(16).band));
}

}  // namespace logicbench

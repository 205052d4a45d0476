// Bring-up code against the model: every case drives the loop through the code's operations
#include <algorithm>
#include <cstdarg>
#include <cstdio>
#include <cstring>
#include <ctime>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "harness.h"

using namespace bringup;

namespace {

constexpr long kHold = 1280;          // 25.6 us of lock held after an operation
constexpr long kLossLimit = 1000;     // 20 us from a forced step to the loss flag
constexpr long kFrozen = 10000;       // 200 us with freeze set
constexpr long kCountSlack = 64;      // a time-out's own bus accesses beyond its limit
constexpr uint16_t kEndFlags = PLL_STATUS_TOP_BAND_SLOW | PLL_STATUS_BOTTOM_BAND_FAST;

std::string format(const char* pattern, ...) {
  char text[768];
  va_list arguments;
  va_start(arguments, pattern);
  std::vsnprintf(text, sizeof text, pattern, arguments);
  va_end(arguments);
  return text;
}

// PASS, FAIL or MISS a line; a listed miss that passes fails, so that the list stays true
class Tally {
 public:
  explicit Tally(std::map<std::string, std::string> misses) : misses_(std::move(misses)) {}

  void check(const std::string& name, bool pass, const std::string& detail) {
    seen_.insert(name);
    const bool listed = misses_.count(name) != 0;
    if (pass && !listed) {
      passed_++;
      std::printf("PASS %s: %s\n", name.c_str(), detail.c_str());
    } else if (pass) {
      failed_++;
      std::printf("FAIL %s: %s (passes but is listed as a miss)\n", name.c_str(), detail.c_str());
    } else if (listed) {
      missed_++;
      std::printf("MISS %s: %s (listed)\n", name.c_str(), detail.c_str());
    } else {
      failed_++;
      std::printf("FAIL %s: %s\n", name.c_str(), detail.c_str());
    }
    std::fflush(stdout);
  }

  int finish() {
    for (const auto& entry : misses_)
      if (!seen_.count(entry.first)) {
        failed_++;
        std::printf("FAIL misses file: no case named %s\n", entry.first.c_str());
      }
    std::printf("%d passed, %d failed, %d listed misses\n", passed_, failed_, missed_);
    return failed_ == 0 ? 0 : 1;
  }

 private:
  std::map<std::string, std::string> misses_;
  std::set<std::string> seen_;
  int passed_ = 0, failed_ = 0, missed_ = 0;
};

// name, then the reason; # starts a comment
std::map<std::string, std::string> read_misses(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot read the misses file " + path);
  std::map<std::string, std::string> misses;
  std::string line;
  while (std::getline(file, line)) {
    if (line.empty() || line[0] == '#') continue;
    std::istringstream words(line);
    std::string name, reason;
    words >> name;
    std::getline(words, reason);
    if (reason.find_first_not_of(' ') == std::string::npos)
      throw std::runtime_error("misses file " + path + ": no reason given for " + name);
    misses[name] = reason;
  }
  return misses;
}

const char* name_of(pll_status status) { return pll_status_name(status); }

double us(long cycles) { return cycles * kCycleUs; }

bool at_rail(int code) { return code == 0 || code == 255; }

long hold(Bench& bench) {
  bench.start_counting();
  bench.run(kHold);
  return bench.unlocked();
}

std::string registers_note(const pll_registers& now, const pll_registers& expected) {
  if (same(now, expected)) return "registers as expected";
  return "registers " + describe(now) + " against " + describe(expected);
}

std::string count_note(Bench& bench) {
  if (bench.count_right()) return "";
  return format(", code counted %u cycles against the model's %ld", bench.device()->elapsed, bench.model_cycles());
}

// reset released and the code's power-up at N = 16, which every later case starts from
bool started(Bench& bench, Tally& tally, const std::vector<std::string>& names) {
  bench.release();
  const pll_status status = bench.call([](pll_device* device) { return pll_power_up(device, 16); });
  if (status == PLL_OK) return true;
  for (const std::string& name : names)
    tally.check(name, false, format("not run: power-up at N = 16 returned %s", name_of(status)));
  return false;
}

void power_up(Tally& tally, const paced::Blocks& blocks) {
  Bench bench(blocks);
  bench.release();
  const pll_registers found = bench.registers();
  const pll_status status = bench.call([](pll_device* device) { return pll_power_up(device, 16); });
  const long cycles = bench.model_cycles();
  const uint16_t flags = bench.read(PLL_STATUS);
  const int band = bench.read(PLL_BAND), code = bench.read(PLL_CODE);
  const pll_registers after = bench.registers();
  const long unlocked = hold(bench);
  const uint16_t held = bench.read(PLL_STATUS);

  pll_registers expected = found;
  expected.control = PLL_CONTROL_ENABLE | (found.control & PLL_CONTROL_STEP);
  tally.check("power_up_n16",
              status == PLL_OK && bench.count_right() && (flags & PLL_STATUS_LOCK) &&
                  PLL_SEQUENCER_STATE(flags) == PLL_STATE_TRACK && band > 0 && band < 31 && !at_rail(code) &&
                  !(flags & kEndFlags) && same(after, expected) && unlocked == 0 && !(held & PLL_STATUS_LOSS),
              format("from reset: %s after %.2f us, status 0x%03x, band %d (blocks file %d), code %d, %s%s; then %ld "
                     "cycles unlocked in %.1f us, loss of lock %d",
                     name_of(status), us(cycles), flags, band, blocks.lock.at(16).band, code,
                     registers_note(after, expected).c_str(), count_note(bench).c_str(), unlocked, us(kHold),
                     (held & PLL_STATUS_LOSS) != 0));
}

// a quantizer step that software set before power-up stays in use
void power_up_step(Tally& tally, const paced::Blocks& blocks) {
  constexpr uint16_t kTwoCodes = 1 << 5;
  Bench bench(blocks);
  bench.release();
  bench.write(PLL_CONTROL, uint16_t((bench.read(PLL_CONTROL) & ~PLL_CONTROL_STEP) | kTwoCodes));
  const pll_registers found = bench.registers();
  const pll_status status = bench.call([](pll_device* device) { return pll_power_up(device, 16); });
  const uint16_t flags = bench.read(PLL_STATUS);
  const pll_registers after = bench.registers();

  pll_registers expected = found;
  expected.control = PLL_CONTROL_ENABLE | kTwoCodes;
  tally.check("power_up_step_kept",
              status == PLL_OK && bench.count_right() && (flags & PLL_STATUS_LOCK) && same(after, expected),
              format("quantizer step 2 codes written after reset: %s after %.2f us, %s%s", name_of(status),
                     us(bench.model_cycles()), registers_note(after, expected).c_str(), count_note(bench).c_str()));
}

void search_band(Tally& tally, const paced::Blocks& blocks) {
  Bench bench(blocks);
  if (!started(bench, tally, {"search_band"})) return;
  const int before = bench.read(PLL_BAND);
  const pll_registers found = bench.registers();

  bool searched = false;
  bench.watch = [&] { searched = searched || bench.logic().state() == PLL_STATE_BAND_SEARCH; };
  uint8_t band = 0xFF;
  const pll_status status = bench.call([&](pll_device* device) { return pll_search_band(device, &band); });
  bench.watch = nullptr;
  const uint16_t flags = bench.read(PLL_STATUS);
  const int band_read = bench.read(PLL_BAND);
  const pll_registers after = bench.registers();
  const long unlocked = hold(bench);

  tally.check("search_band",
              status == PLL_OK && bench.count_right() && searched && band == band_read &&
                  (flags & PLL_STATUS_LOCK) && same(after, found) && unlocked == 0,
              format("locked on band %d: %s after %.2f us, band search %s, band %d returned, %d read, %s%s; then %ld "
                     "cycles unlocked",
                     before, name_of(status), us(bench.model_cycles()), searched ? "ran" : "did not run", band,
                     band_read, registers_note(after, found).c_str(), count_note(bench).c_str(), unlocked));
}

void estimator_converged(Tally& tally, const paced::Blocks& blocks) {
  Bench bench(blocks);
  if (!started(bench, tally, {"estimator_converged"})) return;
  const pll_registers found = bench.registers();
  bench.start_counting();
  const pll_status status = bench.call(pll_enable_estimator);
  const long unlocked = bench.unlocked();
  const uint16_t flags = bench.read(PLL_STATUS);
  const uint16_t g = bench.read(PLL_G);
  const pll_registers after = bench.registers();

  pll_registers expected = found;
  expected.control = found.control | PLL_CONTROL_ESTIMATOR;
  tally.check("estimator_converged",
              status == PLL_OK && bench.count_right() && (flags & PLL_STATUS_CONVERGED) &&
                  !(flags & PLL_STATUS_FAILED) && g > 256 && g < 0xFFFF && same(after, expected) && unlocked == 0 &&
                  !(flags & PLL_STATUS_LOSS),
              format("%s after %.0f us, g %.3f, status 0x%03x, %s%s, %ld cycles unlocked on the way", name_of(status),
                     us(bench.model_cycles()), g / 4096.0, flags, registers_note(after, expected).c_str(),
                     count_note(bench).c_str(), unlocked));
}

void freeze(Tally& tally, const paced::Blocks& blocks) {
  Bench bench(blocks);
  if (!started(bench, tally, {"freeze", "unfreeze"})) return;
  const pll_status calibrated = bench.call(pll_enable_estimator);
  if (calibrated != PLL_OK) {
    for (const char* name : {"freeze", "unfreeze"})
      tally.check(name, false, format("not run: the estimator returned %s", name_of(calibrated)));
    return;
  }
  const pll_registers found = bench.registers();

  // freeze: g held in every cycle
  const pll_status frozen = bench.call([](pll_device* device) { return pll_freeze(device, true); });
  const bool frozen_count = bench.count_right();
  const uint16_t g_frozen = bench.logic().g();
  long changed = 0;
  bench.watch = [&] { changed += bench.logic().g() != g_frozen; };
  bench.start_counting();
  bench.run(kFrozen);
  bench.watch = nullptr;
  const uint16_t flags = bench.read(PLL_STATUS);
  const pll_registers after = bench.registers();
  pll_registers expected = found;
  expected.control = found.control | PLL_CONTROL_FREEZE;
  tally.check("freeze",
              frozen == PLL_OK && frozen_count && changed == 0 && (flags & PLL_STATUS_CONVERGED) &&
                  same(after, expected) && bench.unlocked() == 0,
              format("%s, g %.4f differs in %ld of %ld cycles, converged %d, %s, %ld cycles unlocked", name_of(frozen),
                     g_frozen / 4096.0, changed, kFrozen, (flags & PLL_STATUS_CONVERGED) != 0,
                     registers_note(after, expected).c_str(), bench.unlocked()));

  // unfreeze: the ladder restarts, g moves, converged clears and sets again
  const pll_status thawed = bench.call([](pll_device* device) { return pll_freeze(device, false); });
  const bool thawed_count = bench.count_right();
  const uint16_t cleared = bench.read(PLL_STATUS);
  long cycle = 0, moved = -1;
  bench.watch = [&] {
    cycle++;
    if (moved < 0 && bench.logic().g() != g_frozen) moved = cycle;
  };
  const pll_status again = bench.call(pll_wait_converged);
  bench.watch = nullptr;
  const uint16_t final_flags = bench.read(PLL_STATUS);
  const uint16_t g = bench.read(PLL_G);
  const pll_registers thawed_registers = bench.registers();
  tally.check("unfreeze",
              thawed == PLL_OK && thawed_count && !(cleared & PLL_STATUS_CONVERGED) && moved >= 0 &&
                  again == PLL_OK && bench.count_right() && (final_flags & PLL_STATUS_CONVERGED) &&
                  same(thawed_registers, found) && bench.unlocked() == 0,
              format("%s, converged %d just after, g left %.4f %s, converged again %s after %.0f us with g %.3f, %s, "
                     "%ld cycles unlocked since freeze",
                     name_of(thawed), (cleared & PLL_STATUS_CONVERGED) != 0, g_frozen / 4096.0,
                     moved >= 0 ? format("after %ld cycles", moved).c_str() : "never", name_of(again),
                     us(bench.model_cycles()), g / 4096.0, registers_note(thawed_registers, found).c_str(),
                     bench.unlocked()));
}

void change_n(Tally& tally, const paced::Blocks& blocks) {
  Bench bench(blocks);
  if (!started(bench, tally, {"change_n_20", "change_n_12"})) return;
  for (uint16_t n : {20, 12}) {
    const std::string name = format("change_n_%u", n);
    const int band_before = bench.read(PLL_BAND);
    const pll_registers found = bench.registers();
    bool searched = false;
    bench.watch = [&] { searched = searched || bench.logic().state() == PLL_STATE_BAND_SEARCH; };
    const pll_status status = bench.call([n](pll_device* device) { return pll_change_n(device, n); });
    bench.watch = nullptr;
    const uint16_t flags = bench.read(PLL_STATUS);
    const int n_read = bench.read(PLL_N), band = bench.read(PLL_BAND), code = bench.read(PLL_CODE);
    const int ratio = bench.logic().divide_ratio();
    const pll_registers after = bench.registers();
    const long unlocked = hold(bench);
    const uint16_t held = bench.read(PLL_STATUS);

    pll_registers expected = found;
    expected.n = n;
    tally.check(name,
                status == PLL_OK && bench.count_right() && searched && (flags & PLL_STATUS_LOCK) && n_read == n &&
                    ratio == n && !at_rail(code) && same(after, expected) && unlocked == 0 &&
                    !(held & PLL_STATUS_LOSS),
                format("N %u to %u: %s after %.2f us, band search %s, band %d to %d (blocks file %d), code %d, N "
                       "reads %d, divider at %d, %s%s; then %ld cycles unlocked, loss of lock %d",
                       found.n, n, name_of(status), us(bench.model_cycles()), searched ? "ran" : "did not run",
                       band_before, band, blocks.lock.at(n).band, code, n_read, ratio,
                       registers_note(after, expected).c_str(), count_note(bench).c_str(), unlocked,
                       (held & PLL_STATUS_LOSS) != 0));
  }
}

void recover(Tally& tally, const paced::Blocks& blocks) {
  constexpr double kStep = 0.05;
  Bench bench(blocks);
  if (!started(bench, tally, {"recover_loss_of_lock"})) return;
  bench.run(kHold);
  const int band_before = bench.read(PLL_BAND);
  const pll_registers found = bench.registers();

  // the ring steps 5% fast, as a software loop would see it: the loss-of-lock pin, then the status
  bench.pll().set_frequency_offset(kStep);
  long to_loss = -1;
  for (long k = 0; k < kLossLimit && to_loss < 0; k++) {
    bench.run(1);
    if (bench.logic().loss_of_lock()) to_loss = k + 1;
  }
  const uint16_t lost = bench.read(PLL_STATUS);

  const pll_status status = bench.call(pll_recover);
  const uint16_t flags = bench.read(PLL_STATUS);
  const int band = bench.read(PLL_BAND);
  const pll_registers after = bench.registers();
  const long unlocked = hold(bench);
  const uint16_t held = bench.read(PLL_STATUS);

  tally.check("recover_loss_of_lock",
              to_loss >= 0 && (lost & PLL_STATUS_LOSS) && status == PLL_OK && bench.count_right() &&
                  (flags & PLL_STATUS_LOCK) && !(flags & PLL_STATUS_LOSS) && same(after, found) && unlocked == 0 &&
                  !(held & PLL_STATUS_LOSS),
              format("ring frequency %+.0f%%: loss of lock %s, status 0x%03x; %s after %.2f us on band %d (was %d), "
                     "status 0x%03x, %s%s; then %ld cycles unlocked, loss of lock %d",
                     kStep * 100, to_loss >= 0 ? format("after %.2f us", us(to_loss)).c_str() : "never within 20 us",
                     lost, name_of(status), us(bench.model_cycles()), band, band_before, flags,
                     registers_note(after, found).c_str(), count_note(bench).c_str(), unlocked,
                     (held & PLL_STATUS_LOSS) != 0));
}

void illegal_n(Tally& tally, const paced::Blocks& blocks) {
  Bench bench(blocks);
  if (!started(bench, tally,
               {"illegal_n_11", "illegal_n_21", "illegal_n_31", "illegal_n_power_up", "illegal_n_error_kept"}))
    return;
  for (uint16_t n : {11, 21, 31}) {
    const pll_registers found = bench.registers();
    bench.start_counting();
    const pll_status status = bench.call([n](pll_device* device) { return pll_change_n(device, n); });
    const bool count = bench.count_right();
    const uint16_t flags = bench.read(PLL_STATUS);
    const int n_read = bench.read(PLL_N), ratio = bench.logic().divide_ratio();
    const pll_registers after = bench.registers();
    bench.run(256);
    const long unlocked = bench.unlocked();
    tally.check(format("illegal_n_%u", n),
                status == PLL_ERROR_N && count && same(after, found) && n_read == 16 && ratio == 16 &&
                    !(flags & PLL_STATUS_N_ERROR) && (flags & PLL_STATUS_LOCK) && !(flags & PLL_STATUS_LOSS) &&
                    unlocked == 0,
                format("%s, N reads %d, divider at %d, N error %d after the call (clear before), %s%s, %ld cycles "
                       "unlocked",
                       name_of(status), n_read, ratio, (flags & PLL_STATUS_N_ERROR) != 0,
                       registers_note(after, found).c_str(), count_note(bench).c_str(), unlocked));
  }

  // a power-up to an illegal N leaves the running loop alone
  {
    const pll_registers found = bench.registers();
    bench.start_counting();
    const pll_status status = bench.call([](pll_device* device) { return pll_power_up(device, 21); });
    const uint16_t flags = bench.read(PLL_STATUS);
    const pll_registers after = bench.registers();
    tally.check("illegal_n_power_up",
                status == PLL_ERROR_N && bench.count_right() && same(after, found) &&
                    !(flags & PLL_STATUS_N_ERROR) && (flags & PLL_STATUS_LOCK) && bench.unlocked() == 0,
                format("power-up to N = 21 while locked at 16: %s, N error %d after, %s, %ld cycles unlocked",
                       name_of(status), (flags & PLL_STATUS_N_ERROR) != 0, registers_note(after, found).c_str(),
                       bench.unlocked()));
  }

  // an N error that software has not yet cleared stays set
  bench.write(PLL_N, 11);
  const uint16_t before = bench.read(PLL_STATUS);
  const pll_registers found = bench.registers();
  const pll_status status = bench.call([](pll_device* device) { return pll_change_n(device, 21); });
  const uint16_t flags = bench.read(PLL_STATUS);
  const pll_registers after = bench.registers();
  tally.check("illegal_n_error_kept",
              status == PLL_ERROR_N && bench.count_right() && (before & PLL_STATUS_N_ERROR) &&
                  (flags & PLL_STATUS_N_ERROR) && (flags & PLL_STATUS_LOCK) && same(after, found),
              format("N error set by a write of 11 before the call (%d), N = 21 asked: %s, N error %d after, %s",
                     (before & PLL_STATUS_N_ERROR) != 0, name_of(status), (flags & PLL_STATUS_N_ERROR) != 0,
                     registers_note(after, found).c_str()));
}

void calibration_fails(Tally& tally, const paced::Blocks& blocks) {
  // gain_lms sets failed when g or a tap reaches its rail while adapting. 400 ps rms of
  // reference jitter flattens the detector's gain until G lies under g's lower rail (256, 0.0625).
  constexpr double kJitterPs = 400;
  Bench bench(blocks);
  if (!started(bench, tally, {"calibration_fails"})) return;
  const pll_registers found = bench.registers();

  bench.pll().set_reference_jitter_ps(kJitterPs);
  uint16_t lowest = 0xFFFF;
  bench.watch = [&] { lowest = std::min(lowest, bench.logic().g()); };
  bench.start_counting();
  const pll_status status = bench.call(pll_enable_estimator);
  bench.watch = nullptr;
  const long unlocked = bench.unlocked();
  const uint16_t flags = bench.read(PLL_STATUS);
  const uint16_t g = bench.read(PLL_G);
  const pll_registers after = bench.registers();

  tally.check("calibration_fails",
              status == PLL_ERROR_CALIBRATION_FAILED && bench.count_right() && same(after, found) &&
                  g == found.g_preset && lowest <= 256,
              format("reference jitter %.0f ps rms: %s after %.0f us, g fell to %.4f (rail 0.0625), g %.4f after "
                     "against g preset %.4f, status 0x%03x, %s%s; %ld cycles unlocked during the call",
                     kJitterPs, name_of(status), us(bench.model_cycles()), lowest / 4096.0, g / 4096.0,
                     found.g_preset / 4096.0, flags, registers_note(after, found).c_str(), count_note(bench).c_str(),
                     unlocked));
}

// band searches begun and cycles from tracking to a loss, seen from the model's side of the bus
struct Searches {
  long searches = 0, losses = 0, first_track = -1, first_loss = -1, cycle = 0;
  int last_state = -1;
  bool locked = false;

  void watch(Bench& bench) {
    const int state = bench.logic().state();
    if (state == PLL_STATE_BAND_SEARCH && last_state != PLL_STATE_BAND_SEARCH) searches++;
    if (state == PLL_STATE_TRACK && first_track < 0) first_track = cycle;
    if (bench.logic().loss_of_lock() && first_loss < 0) first_loss = cycle;
    locked = locked || bench.logic().locked();
    last_state = state;
    cycle++;
  }
};

void lock_never(Tally& tally, const paced::Blocks& slow) {
  Bench bench(slow);
  bench.release();
  const pll_registers found = bench.registers();
  const uint32_t limit = bench.device()->limits.lock_cycles;

  Searches seen;
  bench.watch = [&] { seen.watch(bench); };
  const pll_status status = bench.call([](pll_device* device) { return pll_power_up(device, 16); });
  bench.watch = nullptr;
  const uint32_t elapsed = bench.device()->elapsed;
  const uint16_t flags = bench.read(PLL_STATUS);
  const int band = bench.read(PLL_BAND), code = bench.read(PLL_CODE);
  const pll_registers after = bench.registers();
  const long to_loss = seen.first_loss - seen.first_track;
  tally.check("lock_never_comes",
              status == PLL_ERROR_ABOVE_RANGE && bench.count_right() && elapsed >= limit &&
                  elapsed <= limit + kCountSlack && same(after, found) && !(flags & PLL_STATUS_LOCK) &&
                  (flags & PLL_STATUS_LOSS) && (flags & PLL_STATUS_TOP_BAND_SLOW) &&
                  !(flags & PLL_STATUS_BOTTOM_BAND_FAST) && seen.first_track >= 0 && seen.first_loss >= 0 &&
                  to_loss <= 4 * 64 + 4 && seen.searches >= 4 && !seen.locked,
              format("ring tables halved (band 31 reaches %.0f MHz at code 255, 800 needed): %s after %u cycles "
                     "(limit %u, model %ld), band %d, code %d, status 0x%03x; loss of lock %ld cycles into the first "
                     "tracking, %ld band searches begun, %s",
                     slow.nominal.ring_mhz.at(31).back(), name_of(status), elapsed, limit, bench.model_cycles(), band,
                     code, flags, to_loss, seen.searches, registers_note(after, found).c_str()));

  const pll_status recovered = bench.call(pll_recover);
  const uint32_t recover_elapsed = bench.device()->elapsed;
  const pll_registers recover_after = bench.registers();
  tally.check("lock_never_recover",
              recovered == PLL_ERROR_ABOVE_RANGE && bench.count_right() && recover_elapsed >= 2 * limit &&
                  recover_elapsed <= 2 * limit + kCountSlack && same(recover_after, found),
              format("recovery with a relock request after the first limit: %s after %u cycles (two limits of %u, "
                     "model %ld), %s",
                     name_of(recovered), recover_elapsed, limit, bench.model_cycles(),
                     registers_note(recover_after, found).c_str()));
}

// The ring is scaled so that band 0 runs 10% over 800 MHz at code 0, and the search ends there.
void lock_never_fast(Tally& tally, const paced::Blocks& blocks) {
  const double offset = 1.1 * 800 / blocks.nominal.ring_mhz.at(0).front() - 1;
  Bench bench(blocks);
  bench.pll().set_frequency_offset(offset);
  bench.release();
  const pll_registers found = bench.registers();
  const uint32_t limit = bench.device()->limits.lock_cycles;

  Searches seen;
  bench.watch = [&] { seen.watch(bench); };
  const pll_status status = bench.call([](pll_device* device) { return pll_power_up(device, 16); });
  bench.watch = nullptr;
  const uint16_t flags = bench.read(PLL_STATUS);
  const int band = bench.read(PLL_BAND);
  const pll_registers after = bench.registers();
  tally.check("lock_never_comes_fast",
              status == PLL_ERROR_BELOW_RANGE && bench.count_right() && same(after, found) && band == 0 &&
                  !(flags & PLL_STATUS_LOCK) && (flags & PLL_STATUS_LOSS) && (flags & PLL_STATUS_BOTTOM_BAND_FAST) &&
                  !(flags & PLL_STATUS_TOP_BAND_SLOW) && seen.searches >= 4 && !seen.locked,
              format("ring %+.0f%% (band 0 at %.0f MHz at code 0): %s after %u cycles (limit %u), band %d, status "
                     "0x%03x, %ld band searches begun, %s",
                     offset * 100, (1 + offset) * blocks.nominal.ring_mhz.at(0).front(), name_of(status),
                     bench.device()->elapsed, limit, band, flags, seen.searches, registers_note(after, found).c_str()));
}

// A ring 5% short of 800 MHz on band 31 at code 128 still locks higher up the DAC, with the flag set.
void search_end_locked(Tally& tally, const paced::Blocks& blocks) {
  const paced::Ring ring(blocks, 31);
  const paced::Dac dac(blocks.nominal);
  double slope = 0;
  const double offset = 800e6 / 1.05 / ring.hz(dac.volts(128), &slope) - 1;
  Bench bench(blocks);
  bench.pll().set_frequency_offset(offset);
  bench.release();
  const pll_status status = bench.call([](pll_device* device) { return pll_power_up(device, 16); });
  const uint16_t flags = bench.read(PLL_STATUS);
  const int band = bench.read(PLL_BAND), code = bench.read(PLL_CODE);
  const long unlocked = hold(bench);
  tally.check("search_end_flag_locked",
              status == PLL_OK && bench.count_right() && band == 31 && (flags & PLL_STATUS_LOCK) &&
                  (flags & PLL_STATUS_TOP_BAND_SLOW) && !(flags & PLL_STATUS_BOTTOM_BAND_FAST) && !at_rail(code) &&
                  unlocked == 0,
              format("ring %+.1f%% (band 31 at 762 MHz at code 128): %s after %.2f us, band %d, code %d, status "
                     "0x%03x; then %ld cycles unlocked",
                     offset * 100, name_of(status), us(bench.model_cycles()), band, code, flags, unlocked));
}

// operations that need a locked or an enabled loop refuse without a write
void refused(Tally& tally, const paced::Blocks& slow) {
  Bench bench(slow);
  bench.release();
  bench.run(2000);
  const pll_registers found = bench.registers();
  const pll_status estimator = bench.call(pll_enable_estimator);
  const pll_registers after = bench.registers();
  tally.check("estimator_not_locked",
              estimator == PLL_ERROR_NOT_LOCKED && bench.count_right() && same(after, found),
              format("ring out of reach, 40 us after reset: %s, %s", name_of(estimator),
                     registers_note(after, found).c_str()));

  bench.write(PLL_CONTROL, uint16_t(found.control & ~PLL_CONTROL_ENABLE));
  const pll_registers off = bench.registers();
  const pll_status changed = bench.call([](pll_device* device) { return pll_change_n(device, 20); });
  const pll_status searched = bench.call([](pll_device* device) {
    uint8_t band = 0;
    return pll_search_band(device, &band);
  });
  const pll_status recovered = bench.call(pll_recover);
  const pll_registers off_after = bench.registers();
  tally.check("disabled_refused",
              changed == PLL_ERROR_DISABLED && searched == PLL_ERROR_DISABLED && recovered == PLL_ERROR_DISABLED &&
                  same(off_after, off),
              format("enable cleared: N change %s, band search %s, recovery %s, %s", name_of(changed),
                     name_of(searched), name_of(recovered), registers_note(off_after, off).c_str()));
}

void lost_write(Tally& tally, const paced::Blocks& blocks) {
  Bench bench(blocks);
  if (!started(bench, tally, {"lost_write_control", "lost_write_n"})) return;

  const pll_registers found = bench.registers();
  bench.lose_next_write(PLL_CONTROL);
  const pll_status frozen = bench.call([](pll_device* device) { return pll_freeze(device, true); });
  const pll_registers after = bench.registers();
  tally.check("lost_write_control", frozen == PLL_ERROR_REGISTER && bench.count_right() && same(after, found),
              format("freeze written and dropped on the bus: %s, %s", name_of(frozen),
                     registers_note(after, found).c_str()));

  bench.lose_next_write(PLL_N);
  bench.start_counting();
  const pll_status changed = bench.call([](pll_device* device) { return pll_change_n(device, 20); });
  const uint16_t flags = bench.read(PLL_STATUS);
  const pll_registers n_after = bench.registers();
  tally.check("lost_write_n",
              changed == PLL_ERROR_REGISTER && bench.count_right() && same(n_after, found) &&
                  !(flags & PLL_STATUS_N_ERROR) && (flags & PLL_STATUS_LOCK) && bench.unlocked() == 0,
              format("N = 20 written and dropped on the bus: %s, N error %d, lock %d, %s", name_of(changed),
                     (flags & PLL_STATUS_N_ERROR) != 0, (flags & PLL_STATUS_LOCK) != 0,
                     registers_note(n_after, found).c_str()));
}

const char* kUsage = "usage: bringup_test --blocks FILE --slow-ring FILE --misses FILE\n";

}  // namespace

int main(int argc, char** argv) {
  std::string blocks_path, slow_path, misses_path;
  for (int i = 1; i + 1 < argc; i += 2) {
    if (!std::strcmp(argv[i], "--blocks")) blocks_path = argv[i + 1];
    else if (!std::strcmp(argv[i], "--slow-ring")) slow_path = argv[i + 1];
    else if (!std::strcmp(argv[i], "--misses")) misses_path = argv[i + 1];
    else {
      std::fputs(kUsage, stderr);
      return 2;
    }
  }
  if (blocks_path.empty() || slow_path.empty() || misses_path.empty() || argc % 2 == 0) {
    std::fputs(kUsage, stderr);
    return 2;
  }

  const std::clock_t begun = std::clock();
  try {
    const paced::Blocks blocks = paced::read_blocks(blocks_path);
    const paced::Blocks slow = paced::read_blocks(slow_path);
    Tally tally(read_misses(misses_path));
    std::printf("# model: pll_ctrl with 8 taps in the event-driven loop, corner %s from %s (%s; %s), seed 1, 2 ps "
                "rms reference jitter\n",
                blocks.corner.c_str(), blocks.path.c_str(), blocks.source.c_str(), blocks.run.c_str());
    power_up(tally, blocks);
    power_up_step(tally, blocks);
    search_band(tally, blocks);
    estimator_converged(tally, blocks);
    freeze(tally, blocks);
    change_n(tally, blocks);
    recover(tally, blocks);
    illegal_n(tally, blocks);
    calibration_fails(tally, blocks);
    lock_never(tally, slow);
    lock_never_fast(tally, blocks);
    search_end_locked(tally, blocks);
    refused(tally, slow);
    lost_write(tally, blocks);
    std::printf("# %.1f s of CPU\n", double(std::clock() - begun) / CLOCKS_PER_SEC);
    return tally.finish();
  } catch (const std::exception& error) {
    std::fprintf(stderr, "bringup_test: %s\n", error.what());
    std::printf("bringup_test stopped: %s\n", error.what());
    return 1;
  }
}

#include "self_test.h"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <random>
#include <sstream>

#include "bench_measure.h"

namespace logicbench {

namespace {

// the loader must refuse the file and say why
void refused(Tally& tally, const std::string& name, const std::string& path, const std::string& corner) {
  try {
    read_corner(path, corner);
    tally.check(name, false, "read without an error");
  } catch (const std::exception& error) {
    tally.check(name, true, std::string("refused: ") + error.what());
  }
}

// a copy of a blocks file with one line changed by edit (an empty result drops the line)
std::string edited(const std::string& from, const std::string& to, std::string (*edit)(const std::string&)) {
  std::ifstream input(from);
  if (!input) throw std::runtime_error("cannot read " + from);
  std::ofstream output(to);
  for (std::string line; std::getline(input, line);) {
    const std::string changed = edit(line);
    if (!changed.empty()) output << changed << "\n";
  }
  if (!output) throw std::runtime_error("cannot write " + to);
  return to;
}

bool starts(const std::string& line, const char* key) { return line.rfind(key, 0) == 0; }

}  // namespace

void self_test(Tally& tally, const std::string& tt_file, const std::string& scratch) {
  // lock time from hand-made flag traces
  std::vector<bool> flags(700, false);
  flags.resize(1000, true);
  double us = lock_time_us(flags);
  tally.check("self_lock_time", std::fabs(us - 14.0) < 1e-9, format("700 cycles low then high: %.2f us (14.00)", us));
  flags.assign(1000, false);
  flags[300] = true;
  us = lock_time_us(flags);
  tally.check("self_lock_time_first", std::fabs(us - 6.0) < 1e-9,
              format("one high cycle at 300 of 1000: %.2f us (6.00)", us));
  flags.assign(1000, false);
  us = lock_time_us(flags);
  tally.check("self_lock_time_never", std::isinf(us), format("never high: %g", us));

  // G from a Gaussian detector input: 20 ps a code and 4 ps rms give 20 * 2 / (4 sqrt(2 pi)) = 3.989
  std::mt19937_64 random(5);
  std::normal_distribution<double> normal(0.0, 4.0);
  std::vector<double> detector(200000);
  for (double& x : detector) x = normal(random);
  const double gain = loop_gain(detector, 20);
  tally.check("self_loop_gain", std::fabs(gain / 3.989 - 1) < 0.03, format("G %.3f (3.989 within 3%%)", gain));

  // worst g/G either way round
  const double high_first = worst_error({1.12, 0.95}, 1.0), low_first = worst_error({0.95, 1.12}, 1.0);
  const double under = worst_error({0.85, 1.05}, 1.0);
  tally.check("self_worst_error",
              std::fabs(high_first - 0.12) < 1e-12 && std::fabs(low_first - 0.12) < 1e-12 &&
                  std::fabs(under - 0.15) < 1e-12,
              format("%.3f and %.3f for 1.12 and 0.95 in both orders, %.3f for 0.85 and 1.05", high_first, low_first,
                     under));

  // flag outside the band: set at g/G 1.15 and 0.85, clear at 1.2, inside at 1.05
  const FlagCheck check = flag_outside({false, true, true, true, true}, {1.2, 1.15, 1.05, 0.85, 1.0}, 1.0, 0.1);
  tally.check("self_flag_outside", check.violations == 2 && check.first == 1,
              format("%ld cycles outside (2), first at %ld (1)", check.violations, check.first));

  // count errors: a divided phase running 400 ps a cycle wraps twice in 100 cycles either way,
  // and one wandering 1.3 ns either side of zero never does
  std::vector<double> ahead, behind, wander;
  for (int k = 0; k < 100; k++) {
    ahead.push_back(std::remainder(400.0 * k, 20000));
    behind.push_back(std::remainder(-400.0 * k, 20000));
    wander.push_back(1300 * std::sin(k * 0.3));
  }
  const long ahead_errors = count_errors(ahead, 20000), behind_errors = count_errors(behind, 20000);
  const long wander_errors = count_errors(wander, 20000);
  tally.check("self_count_errors", ahead_errors == 2 && behind_errors == 2 && wander_errors == 0,
              format("%ld and %ld for a phase running 400 ps a cycle ahead and behind (2 each), %ld for 1.3 ns of "
                     "wander (0)",
                     ahead_errors, behind_errors, wander_errors));

  // garbled, incomplete and missing blocks files
  const std::string base = scratch + "/self_blocks_";
  refused(tally, "self_blocks_garbled", edited(tt_file, base + "garbled.txt", [](const std::string& line) {
            return starts(line, "lock_code_n16") ? std::string("lock_code_n16 = 131.6 codes") : line;
          }), "tt");
  refused(tally, "self_blocks_unparsed", edited(tt_file, base + "unparsed.txt", [](const std::string& line) {
            return starts(line, "dac_zero_v ") ? std::string("dac_zero_v 0.55") : line;
          }), "tt");
  refused(tally, "self_blocks_short_table", edited(tt_file, base + "short.txt", [](const std::string& line) {
            if (!starts(line, "dac_bit_v ")) return line;
            std::string values = line.substr(0, line.find('#'));
            values = values.substr(0, values.find_last_not_of(" \t") + 1);
            return values.substr(0, values.find_last_of(" \t"));
          }), "tt");
  refused(tally, "self_blocks_no_lock_point", edited(tt_file, base + "no_n20.txt", [](const std::string& line) {
            return starts(line, "lock_code_n20") ? std::string() : line;
          }), "tt");
  refused(tally, "self_blocks_wrong_corner", tt_file, "ss_hot");
  refused(tally, "self_blocks_missing", base + "missing.txt", "tt");
  const std::string no_tt = scratch + "/self_no_tt";
  std::filesystem::create_directories(no_tt);
  std::filesystem::copy_file(tt_file, no_tt + "/blocks_ss_hot.txt", std::filesystem::copy_options::overwrite_existing);
  try {
    corner_files(no_tt);
    tally.check("self_no_tt", false, "a folder without blocks_tt.txt was accepted");
  } catch (const std::exception& error) {
    tally.check("self_no_tt", true, std::string("refused: ") + error.what());
  }
}

}  // namespace logicbench

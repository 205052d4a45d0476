#include "bench_measure.h"

#include <algorithm>
#include <cmath>
#include <dirent.h>
#include <limits>
#include <regex>
#include <stdexcept>

#include "measure.h"

namespace logicbench {

double lock_time_us(const std::vector<bool>& flags) {
  for (size_t k = 0; k < flags.size(); k++)
    if (flags[k]) return k * kCycleUs;
  return std::numeric_limits<double>::infinity();
}

double loop_gain(const std::vector<double>& detector_ps, double nkt_ps) {
  if (!(nkt_ps > 0)) throw std::runtime_error("N*KT must be positive to give G");
  const double sigma = paced::rms(detector_ps);
  return nkt_ps * 2 * paced::density_at_zero(detector_ps, 0.2 * sigma);
}

long count_errors(const std::vector<double>& phase_ps, double period_ps) {
  long errors = 0;
  for (size_t k = 1; k < phase_ps.size(); k++)
    if (std::fabs(phase_ps[k] - phase_ps[k - 1]) > period_ps / 2) errors++;
  return errors;
}

double worst_error(const std::vector<double>& g, double loop_gain) {
  if (g.empty()) throw std::runtime_error("no g samples");
  if (!(loop_gain > 0)) throw std::runtime_error("G must be positive");
  double worst = 0;
  for (double value : g) worst = std::max(worst, std::fabs(value / loop_gain - 1));
  return worst;
}

FlagCheck flag_outside(const std::vector<bool>& flag, const std::vector<double>& g, double loop_gain,
                       double tolerance) {
  if (flag.size() != g.size()) throw std::runtime_error("flag and g traces differ in length");
  if (!(loop_gain > 0)) throw std::runtime_error("G must be positive");
  FlagCheck check;
  for (size_t k = 0; k < flag.size(); k++)
    if (flag[k] && std::fabs(g[k] / loop_gain - 1) > tolerance) {
      if (check.first < 0) check.first = long(k);
      check.violations++;
    }
  return check;
}

paced::Blocks read_corner(const std::string& path, const std::string& corner) {
  paced::Blocks blocks = paced::read_blocks(path);
  if (blocks.corner != corner)
    throw paced::BlocksError("blocks file " + path + ": corner is " + blocks.corner + ", its name says " + corner);
  for (int n : {12, 16, 20})
    if (!blocks.lock.count(n))
      throw paced::BlocksError("blocks file " + path + ": no lock point for N = " + std::to_string(n));
  return blocks;
}

std::vector<std::pair<std::string, std::string>> corner_files(const std::string& folder) {
  DIR* directory = opendir(folder.c_str());
  if (!directory) throw std::runtime_error("cannot read the folder " + folder);
  const std::regex pattern(R"(blocks_([a-z0-9_]+)\.txt)");
  std::vector<std::pair<std::string, std::string>> files;
  while (dirent* entry = readdir(directory)) {
    std::smatch match;
    const std::string name = entry->d_name;
    if (std::regex_match(name, match, pattern)) files.emplace_back(match[1], folder + "/" + name);
  }
  closedir(directory);
  std::sort(files.begin(), files.end(), [](const auto& a, const auto& b) {
    if ((a.first == "tt") != (b.first == "tt")) return a.first == "tt";
    return a.first < b.first;
  });
  if (files.empty() || files.front().first != "tt")
    throw std::runtime_error("no blocks file for tt (" + folder + "/blocks_tt.txt)");
  return files;
}

}  // namespace logicbench

// Figures the logic bench reads from model runs: lock time, G, g against G, corner files
#pragma once

#include <string>
#include <vector>

#include "blocks.h"

namespace logicbench {

constexpr double kCycleUs = 0.02;

// cycles from the start of the trace to the first one with the flag set, in us (infinite when never)
double lock_time_us(const std::vector<bool>& flags);

// G = N*KT * Kbpd with Kbpd = 2 p(0) of the detector's input, as the model's own rows define it
double loop_gain(const std::vector<double>& detector_ps, double nkt_ps);

// cycles in which the nearest divider edge jumps by more than half a reference period, which
// is where a divider edge was gained or lost
long count_errors(const std::vector<double>& phase_ps, double period_ps);

// largest abs(g/G - 1) over a trace of g
double worst_error(const std::vector<double>& g, double loop_gain);

// cycles at which the flag is set while abs(g/G - 1) exceeds the tolerance, and the first of them (-1: none)
struct FlagCheck {
  long violations = 0;
  long first = -1;
};
FlagCheck flag_outside(const std::vector<bool>& flag, const std::vector<double>& g, double loop_gain,
                       double tolerance);

// one corner's blocks file, with the lock points that the cases need
paced::Blocks read_corner(const std::string& path, const std::string& corner);

// blocks files in a folder by corner, tt first; fails when tt is not there
std::vector<std::pair<std::string, std::string>> corner_files(const std::string& folder);

}  // namespace logicbench

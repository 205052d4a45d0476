// The model's rows at the blocks file's corner
#pragma once

#include <string>

#include "blocks.h"

namespace paced {

struct RowSettings {
  int seeds = 8;
  int quantizer = -1;  // the control register's step field, -1 for its reset value
  bool jitter = false;
  std::string plots;
};

// prints every row as "name = value"; non-zero when a row could not be measured
int run_rows(const Blocks& blocks, const RowSettings& settings);

}  // namespace paced

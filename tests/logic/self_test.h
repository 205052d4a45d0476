// Known answers for the bench's own measurements and its blocks file checks
#pragma once

#include <string>

#include "harness.h"

namespace logicbench {

void self_test(Tally& tally, const std::string& tt_file, const std::string& scratch);

}  // namespace logicbench

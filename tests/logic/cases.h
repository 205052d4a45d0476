// The logic bench's cases, each printing its own PASS or FAIL lines
#pragma once

#include <string>

#include "blocks.h"
#include "harness.h"

namespace logicbench {

void cold_start(Tally& tally, const paced::Blocks& blocks, int n);
void first_step(Tally& tally, const paced::Blocks& blocks);
void failed_calibration(Tally& tally, const paced::Blocks& blocks);
void slip(Tally& tally, const paced::Blocks& blocks, double offset);
void relock_frozen(Tally& tally, const paced::Blocks& blocks);
void beat(Tally& tally, const paced::Blocks& blocks, bool slow);
void drift(Tally& tally, const paced::Blocks& blocks);
void illegal_n(Tally& tally, const paced::Blocks& blocks);
void loss_and_recovery(Tally& tally, const paced::Blocks& blocks);
void converged_flag(Tally& tally, const paced::Blocks& blocks, double preset_ratio);
void freeze_step(Tally& tally, const paced::Blocks& blocks);
void lock_never_comes(Tally& tally, const paced::Blocks& blocks, bool slow);
void search_end_locked(Tally& tally, const paced::Blocks& blocks);
void converged_with_failed(Tally& tally, const paced::Blocks& blocks);
void relock_new_n(Tally& tally, const paced::Blocks& blocks);
void slow_bias(Tally& tally, const paced::Blocks& blocks);
void bias_never_settles(Tally& tally, const paced::Blocks& blocks);

}  // namespace logicbench

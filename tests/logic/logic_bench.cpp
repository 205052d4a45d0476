// Logic bench: pll_ctrl in the event-driven model, driven through its register bus and flags
#include <cstdio>
#include <cstring>
#include <ctime>
#include <string>
#include <vector>

#include "bench_measure.h"
#include "cases.h"
#include "harness.h"
#include "measure.h"
#include "self_test.h"

using namespace logicbench;

namespace {

const char* kUsage = "usage: logic_bench --cases FOLDER --scratch FOLDER\n";

// A figure that cannot be measured in a case (too few detector samples near zero, say) fails
// that case and the run goes on; any other error stops the bench.
template <class Case>
void guarded(Tally& tally, const std::string& name, const paced::Blocks& blocks, Case run) {
  try {
    run();
  } catch (const paced::MeasureError& error) {
    tally.check(name + "_" + blocks.corner, false, std::string("could not be measured: ") + error.what());
  }
}

void corner_cases(Tally& tally, const paced::Blocks& blocks) {
  for (int n : {12, 16, 20})
    guarded(tally, format("cold_start_n%d", n), blocks, [&] { cold_start(tally, blocks, n); });
  guarded(tally, "drift_16_codes", blocks, [&] { drift(tally, blocks); });
  guarded(tally, "converged_flag_from_0.6", blocks, [&] { converged_flag(tally, blocks, 0.6); });
  guarded(tally, "converged_flag_from_1.5", blocks, [&] { converged_flag(tally, blocks, 1.5); });
  guarded(tally, "freeze_step_10pct", blocks, [&] { freeze_step(tally, blocks); });
}

void typical_cases(Tally& tally, const paced::Blocks& blocks) {
  guarded(tally, "first_step", blocks, [&] { first_step(tally, blocks); });
  guarded(tally, "failed_calibration", blocks, [&] { failed_calibration(tally, blocks); });
  guarded(tally, "slip_1_in_64_slow", blocks, [&] { slip(tally, blocks, -1.0 / 64); });
  guarded(tally, "slip_1_in_64_fast", blocks, [&] { slip(tally, blocks, 1.0 / 64); });
  guarded(tally, "relock_frozen", blocks, [&] { relock_frozen(tally, blocks); });
  guarded(tally, "beat_3pct_slow", blocks, [&] { beat(tally, blocks, true); });
  guarded(tally, "beat_3pct_fast", blocks, [&] { beat(tally, blocks, false); });
  guarded(tally, "illegal_n", blocks, [&] { illegal_n(tally, blocks); });
  guarded(tally, "loss_and_recovery", blocks, [&] { loss_and_recovery(tally, blocks); });
  guarded(tally, "lock_never_comes_slow", blocks, [&] { lock_never_comes(tally, blocks, true); });
  guarded(tally, "lock_never_comes_fast", blocks, [&] { lock_never_comes(tally, blocks, false); });
  guarded(tally, "search_end_flag_locked", blocks, [&] { search_end_locked(tally, blocks); });
  guarded(tally, "converged_cleared_when_failed", blocks, [&] { converged_with_failed(tally, blocks); });
  guarded(tally, "slow_bias", blocks, [&] { slow_bias(tally, blocks); });
  guarded(tally, "bias_never_settles", blocks, [&] { bias_never_settles(tally, blocks); });
}

}  // namespace

int main(int argc, char** argv) {
  std::string cases, scratch;
  for (int i = 1; i + 1 < argc; i += 2) {
    if (!std::strcmp(argv[i], "--cases")) cases = argv[i + 1];
    else if (!std::strcmp(argv[i], "--scratch")) scratch = argv[i + 1];
    else {
      std::fputs(kUsage, stderr);
      return 2;
    }
  }
  if (cases.empty() || scratch.empty() || argc % 2 == 0) {
    std::fputs(kUsage, stderr);
    return 2;
  }

  const std::clock_t begun = std::clock();
  Tally tally;
  try {
    const auto files = corner_files(cases);
    std::vector<paced::Blocks> corners;
    for (const auto& [corner, path] : files) corners.push_back(read_corner(path, corner));
    self_test(tally, files.front().second, scratch);
    for (const paced::Blocks& blocks : corners) {
      std::printf("# corner %s from %s (%s; %s)\n", blocks.corner.c_str(), blocks.path.c_str(),
                  blocks.source.c_str(), blocks.run.c_str());
      if (blocks.corner == "tt") typical_cases(tally, blocks);
      corner_cases(tally, blocks);
      if (blocks.corner == "ss_hot")
        guarded(tally, "relock_new_n", blocks, [&] { relock_new_n(tally, blocks); });
    }
  } catch (const std::exception& error) {
    std::fprintf(stderr, "logic_bench: %s\n", error.what());
    std::printf("logic_bench stopped: %s\n", error.what());
    return 1;
  }
  std::printf("# model, %.1f s of CPU\n", double(std::clock() - begun) / CLOCKS_PER_SEC);
  std::printf("failures = %d\n", tally.failed());
  std::printf("%d passed, %d failed\n", tally.passed(), tally.failed());
  return 0;
}

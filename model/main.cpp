// pll_model: the loop model's rows and the transistor loop's step condition
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <stdexcept>
#include <string>

#include "blocks.h"
#include "rows.h"
#include "step.h"

using namespace paced;

namespace {

const char* kUsage =
    "usage: pll_model rows --blocks FILE [--seeds 8] [--jitter] [--plots DIR] [--quantizer STEP]\n"
    "                      [--only lock,bandwidth,settling,onetap,freeze,temperature,relock,jitter]\n"
    "       pll_model step --blocks FILE --band B --preset CODE --n 20 --step-ps 100 --step-cycle K --cycles M\n"
    "                      [--beta 7864 --alpha 246 --g-preset 4096 --quantizer 0] --csv OUT\n";

struct Arguments {
  std::map<std::string, std::string> values;
  std::set<std::string> flags;

  const std::string& text(const std::string& name) const {
    auto found = values.find(name);
    if (found == values.end()) throw std::invalid_argument("missing --" + name);
    return found->second;
  }
  double number(const std::string& name) const {
    const std::string& value = text(name);
    char* end = nullptr;
    const double x = std::strtod(value.c_str(), &end);
    if (end == value.c_str() || *end) throw std::invalid_argument("--" + name + ": \"" + value + "\" is not a number");
    return x;
  }
  long integer(const std::string& name) const {
    const double x = number(name);
    if (x != double(long(x))) throw std::invalid_argument("--" + name + " must be an integer");
    return long(x);
  }
  long integer(const std::string& name, long fallback) const { return values.count(name) ? integer(name) : fallback; }
};

Arguments parse(int argc, char** argv, const std::set<std::string>& valued, const std::set<std::string>& switches) {
  Arguments arguments;
  for (int i = 2; i < argc; i++) {
    const std::string word = argv[i];
    if (word.rfind("--", 0) != 0) throw std::invalid_argument("unexpected \"" + word + "\"");
    const std::string name = word.substr(2);
    if (switches.count(name)) {
      arguments.flags.insert(name);
    } else if (valued.count(name)) {
      if (i + 1 >= argc) throw std::invalid_argument("--" + name + " needs a value");
      arguments.values[name] = argv[++i];
    } else {
      throw std::invalid_argument("unknown option --" + name);
    }
  }
  return arguments;
}

int step_command(int argc, char** argv) {
  const Arguments arguments = parse(argc, argv, {"blocks", "band", "preset", "n", "step-ps", "step-cycle", "cycles",
                                                 "beta", "alpha", "g-preset", "quantizer", "csv"}, {});
  const Blocks blocks = read_blocks(arguments.text("blocks"));
  StepSettings settings;
  settings.band = int(arguments.integer("band"));
  settings.preset_code = arguments.number("preset");
  settings.divide_ratio = int(arguments.integer("n"));
  settings.step_ps = arguments.number("step-ps");
  settings.step_cycle = arguments.integer("step-cycle");
  settings.cycles = arguments.integer("cycles");
  settings.beta = uint16_t(arguments.integer("beta", 7864));
  settings.alpha = uint16_t(arguments.integer("alpha", 246));
  settings.g_preset = uint16_t(arguments.integer("g-preset", 4096));
  settings.quantizer = int(arguments.integer("quantizer", 0));
  if (settings.divide_ratio < 12 || settings.divide_ratio > 20) throw std::invalid_argument("--n must be 12 to 20");
  if (settings.quantizer < 0 || settings.quantizer > 2) throw std::invalid_argument("--quantizer must be 0, 1 or 2");
  const double lock_error = step_response(blocks, settings, arguments.text("csv"));
  std::printf("lock_error_ps = %.3f\n", lock_error);
  return 0;
}

int rows_command(int argc, char** argv) {
  const Arguments arguments = parse(argc, argv, {"blocks", "seeds", "plots", "quantizer", "only"}, {"jitter"});
  RowSettings settings;
  settings.seeds = int(arguments.integer("seeds", 8));
  settings.jitter = arguments.flags.count("jitter") != 0;
  settings.quantizer = int(arguments.integer("quantizer", -1));
  if (settings.quantizer < -1 || settings.quantizer > 2) throw std::invalid_argument("--quantizer must be 0, 1 or 2");
  if (arguments.values.count("plots")) settings.plots = arguments.text("plots");
  if (arguments.values.count("only")) {
    const std::set<std::string> groups = {"lock",   "bandwidth", "settling", "onetap", "freeze", "temperature",
                                          "relock", "jitter"};
    std::string list = arguments.text("only") + ",";
    for (size_t start = 0, comma; (comma = list.find(',', start)) != std::string::npos; start = comma + 1) {
      const std::string group = list.substr(start, comma - start);
      if (!groups.count(group)) throw std::invalid_argument("--only: unknown row group \"" + group + "\"");
      settings.only.insert(group);
    }
  }
  if (settings.seeds < 8) throw std::invalid_argument("--seeds must be at least 8");
  const Blocks blocks = read_blocks(arguments.text("blocks"));
  return run_rows(blocks, settings);
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    std::fputs(kUsage, stderr);
    return 2;
  }
  const std::string command = argv[1];
  try {
    if (command == "step") return step_command(argc, argv);
    if (command == "rows") return rows_command(argc, argv);
    std::fputs(kUsage, stderr);
    return 2;
  } catch (const std::invalid_argument& error) {
    std::fprintf(stderr, "pll_model %s: %s\n%s", command.c_str(), error.what(), kUsage);
    return 2;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "pll_model %s: %s\n", command.c_str(), error.what());
    return 1;
  }
}

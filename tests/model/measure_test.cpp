// Known-answer tests of the model's measurements, its blocks-file reader and its parts
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "blocks.h"
#include "experiment.h"
#include "measure.h"
#include "pll.h"
#include "rc_filter.h"
#include "logic.h"
#include "ring.h"
#include "rows.h"
#include "step.h"

using namespace paced;

namespace {

int passed = 0, failed = 0;

void check(const std::string& name, bool good, const std::string& figures = "") {
  (good ? passed : failed)++;
  std::printf("%s %s%s%s\n", good ? "PASS" : "FAIL", name.c_str(), figures.empty() ? "" : ": ", figures.c_str());
}

template <class Action>
bool throws(Action action) {
  try {
    action();
  } catch (const std::exception&) {
    return true;
  }
  return false;
}

std::string text(const char* format, double a, double b = 0) {
  char buffer[160];
  std::snprintf(buffer, sizeof buffer, format, a, b);
  return buffer;
}

// white input and its first-order low-pass y[k] = a y[k-1] + (1 - a) x[k], with noise added to y
void lowpass_pair(double a, double sign, double noise, std::vector<double>& x, std::vector<double>& y) {
  std::mt19937_64 random(3);
  std::normal_distribution<double> gaussian(0, 1);
  x.assign(1 << 18, 0);
  y.assign(x.size(), 0);
  double state = 0;
  for (size_t k = 0; k < x.size(); k++) {
    x[k] = gaussian(random);
    state = a * state + (1 - a) * x[k];
    y[k] = sign * state + noise * gaussian(random);
  }
}

const char* kBlocks =
    "corner = tt\nvdd_v = 1.8\ntemp_c = 27\nsource = schematic\nrun = test input\n"
    "dac_zero_v = 0.55\ndac_bit_v = 0.0025 0.005 0.01 0.02 0.04 0.08 0.16 0.32\n"
    "lpf_pole1_mhz = 8.2\nlpf_pole2_mhz = 16.4\n"
    "ring_vctrl_v = 0.4 0.8 1.2\n"
    "ring_mhz_band_20 = 800 1000 1200\n"
    "ring_mhz_band_30 = 1000 1250 1500\n"
    "bpd_offset_ps = 0\ndiv_delay_ps = 400\n";

// the same tuning path 1% faster at 67 C, measured in band 30 alone
const char* kWarm =
    "drift_n = 16\nwarm_temp_c = 67\ncool_temp_c = -13\n"
    "dac_zero_v_warm = 0.55\ndac_bit_v_warm = 0.0025 0.005 0.01 0.02 0.04 0.08 0.16 0.32\n"
    "ring_vctrl_v_warm = 0.4 0.8 1.2\nring_mhz_warm_band_30 = 1010 1262.5 1515\n"
    "dac_zero_v_cool = 0.55\ndac_bit_v_cool = 0.0025 0.005 0.01 0.02 0.04 0.08 0.16 0.32\n"
    "ring_vctrl_v_cool = 0.4 0.8 1.2\nring_mhz_cool_band_30 = 990 1237.5 1485\n";

std::string scratch = "build/model";

std::string write_blocks(const std::string& name, const std::string& body) {
  const std::string path = scratch + "/" + name;
  std::ofstream(path) << body;
  return path;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc > 1) scratch = argv[1];

  // bandwidth of a first-order low-pass at 2 MHz (sampled at 50 MHz), with and without noise on y
  const double fs = 50e6, target = 2e6;
  const double w = 2 * M_PI * target / fs;
  // a for |H|^2 = 1/2 at w: solve (1 - a)^2 = 0.5 (1 - 2 a cos w + a^2)
  const double c = std::cos(w);
  const double a = (2 - c) - std::sqrt((2 - c) * (2 - c) - 1);
  for (double noise : {0.0, 0.5}) {
    std::vector<double> x, y;
    lowpass_pair(a, 1, noise, x, y);
    double measured = NAN;
    try {
      measured = bandwidth_hz(welch(x, y, fs, 1024));
    } catch (const std::exception&) {
    }
    check(noise > 0 ? "bandwidth_with_noise" : "bandwidth", std::fabs(measured / target - 1) < 0.03,
          text("%.4f MHz against %.4f MHz", measured / 1e6, target / 1e6));
  }
  {
    std::vector<double> x, y;
    lowpass_pair(a, 1, 0, x, y);
    const BandwidthFigure figure = bandwidth_figure(welch(x, y, fs, 1024));
    check("bandwidth_figure", std::fabs(figure.hz / target - 1) < 0.03 && figure.note.empty(),
          text("%.4f MHz against %.4f MHz", figure.hz / 1e6, target / 1e6));
    lowpass_pair(a, -1, 0, x, y);
    check("bandwidth_swapped_sign_fails", throws([&] { bandwidth_hz(welch(x, y, fs, 1024)); }));
    const BandwidthFigure swapped = bandwidth_figure(welch(x, y, fs, 1024));
    check("bandwidth_figure_swapped_sign_reads_0", swapped.hz == 0 && !swapped.note.empty(),
          text("%.4f MHz", swapped.hz / 1e6));
    // an all-pass y = x never falls 3 dB, so the figure is the top bin (25 MHz), over every limit
    const BandwidthFigure flat = bandwidth_figure(welch(x, x, fs, 1024));
    check("bandwidth_figure_no_crossing_reads_top", std::fabs(flat.hz - 25e6) < 1 && !flat.note.empty(),
          text("%.4f MHz", flat.hz / 1e6));
    check("bandwidth_figure_short_record_fails",
          throws([&] { bandwidth_figure(welch(std::vector<double>(x.begin(), x.begin() + 4096),
                                              std::vector<double>(y.begin(), y.begin() + 4096), fs, 1024)); }));
    lowpass_pair(a, 1, 0, x, y);
    std::vector<double> garbled = x;
    garbled[1000] = NAN;
    check("welch_garbled_input_fails", throws([&] { welch(garbled, y, fs, 1024); }));
    check("welch_unequal_lengths_fail", throws([&] { welch(std::vector<double>(x.begin(), x.end() - 1), y, fs, 1024); }));
    check("welch_short_record_fails", throws([&] { welch(std::vector<double>(100, 1), std::vector<double>(100, 1), fs, 1024); }));
  }

  // density of white noise of 2 rms at 50 MHz: 8/50e6 a Hz one-sided, 2 rms over the whole band
  {
    std::mt19937_64 random(5);
    std::normal_distribution<double> gaussian(0, 2);
    std::vector<double> x(1 << 18);
    for (double& v : x) v = gaussian(random);
    const Spectra spectra = welch(x, x, fs, 4096);
    const double whole = integrated_rms(spectra.hz, spectra.yy, spectra.hz[1], 25e6);
    check("integrated_rms_white", std::fabs(whole / 2 - 1) < 0.03, text("%.4f against 2", whole));
    const std::vector<double> hz{0, 1e6, 2e6}, flat{1, 1, 1};
    const double band = integrated_rms(hz, flat, 0.5e6, 1.5e6);
    check("integrated_rms_flat", std::fabs(band - 1000) < 1e-6, text("%.6f against 1000", band));
    check("integrated_rms_outside_band_fails", throws([&] { integrated_rms(hz, flat, 0.5e6, 3e6); }));
  }

  // settling index
  {
    const std::vector<double> trace{0.5, 0.8, 1.2, 1.05, 0.95, 1.0};
    check("settled_index", settled_index(trace, 1.0, 0.1) == 3);
    std::vector<double> late = trace;
    late.push_back(1.3);
    check("settled_index_late_excursion", settled_index(late, 1.0, 0.1) == late.size());
    check("settled_index_against_half", settled_index({2.0, 1.0, 0.52, 0.5}, 0.5, 0.1) == 2);
    check("settled_index_empty_fails", throws([] { settled_index({}, 1.0, 0.1); }));
    check("settled_index_bad_target_fails", throws([&] { settled_index(trace, 0.0, 0.1); }));

    // 0.02 us a sample: settled from sample 3, and a trace that never settles reads its own length
    bool settled = false;
    const double at = settle_time_us(trace, 1.0, 0.1, 0.02, &settled);
    check("settle_time", settled && std::fabs(at - 0.06) < 1e-12, text("%.3f us against 0.060", at));
    const double never = settle_time_us(late, 1.0, 0.1, 0.02, &settled);
    check("settle_time_never_reads_run_length", !settled && std::fabs(never - 0.14) < 1e-12,
          text("%.3f us against 0.140", never));
    check("settle_time_bad_cycle_fails", throws([&] { settle_time_us(trace, 1.0, 0.1, 0, &settled); }));
  }

  // lock flag transitions: lock, loss, relock, loss, and a run that never locks
  {
    LockEvents events;
    for (bool flag : {false, false, true, true, false, false, true, false, false}) events.add(flag);
    check("lock_events", events.losses() == 2 && events.relocks() == 1,
          text("%.0f losses, %.0f relocks against 2 and 1", events.losses(), events.relocks()));
    LockEvents none;
    for (int i = 0; i < 10; i++) none.add(false);
    LockEvents held;
    for (int i = 0; i < 10; i++) held.add(true);
    check("lock_events_none", none.losses() == 0 && none.relocks() == 0 && held.losses() == 0 && held.relocks() == 0);
  }

  // density at zero of a 5 ps gaussian (0.0798 per ps), and of one centred at 5 ps (0.0484)
  {
    std::mt19937_64 random(7);
    std::normal_distribution<double> gaussian(0, 5);
    std::vector<double> centred(400000), shifted(400000);
    for (size_t i = 0; i < centred.size(); i++) {
      centred[i] = gaussian(random);
      shifted[i] = centred[i] + 5;
    }
    const double known = 1 / (std::sqrt(2 * M_PI) * 5);
    const double at_zero = density_at_zero(centred, 1.0);
    check("density_at_zero", std::fabs(at_zero / known - 1) < 0.03, text("%.5f against %.5f", at_zero, known));
    const double off = density_at_zero(shifted, 1.0);
    check("density_at_zero_shifted", std::fabs(off / (known * std::exp(-0.5)) - 1) < 0.04,
          text("%.5f against %.5f", off, known * std::exp(-0.5)));
    check("density_empty_fails", throws([] { density_at_zero({}, 1.0); }));
    check("density_garbled_fails", throws([] { density_at_zero({0.1, NAN, 0.2}, 1.0); }));
  }

  // worst of unequal values in both orders
  check("worst_magnitude", worst_magnitude({-15, 12}) == -15 && worst_magnitude({12, -15}) == -15 &&
                               worst_magnitude({3, 22}) == 22 && worst_magnitude({22, 3}) == 22);
  check("largest", largest({3, 7}) == 7 && largest({7, 3}) == 7 && largest({-1, INFINITY}) == INFINITY);
  check("worst_empty_fails", throws([] { worst_magnitude({}); }) && throws([] { largest({}); }));

  // blocks file: a good one, then a missing key, an unparsed line and a table of the wrong length
  {
    Blocks blocks;
    const bool read = !throws([&] { blocks = read_blocks(write_blocks("test_blocks.txt", kBlocks)); });
    check("blocks_read", read && std::fabs(blocks.pole2_hz - 16.4e6) < 1 && blocks.nominal.ring_mhz.size() == 2);
    std::string missing = kBlocks;
    missing.replace(missing.find("div_delay_ps"), 12, "# div_delay_ps");
    check("blocks_missing_key_fails", throws([&] { read_blocks(write_blocks("test_missing.txt", missing)); }));
    check("blocks_unparsed_line_fails",
          throws([&] { read_blocks(write_blocks("test_unparsed.txt", std::string(kBlocks) + "ring_check_band 4\n")); }));
    std::string short_table = kBlocks;
    short_table.replace(short_table.find("800 1000 1200"), 13, "800 1000");
    check("blocks_short_table_fails", throws([&] { read_blocks(write_blocks("test_short.txt", short_table)); }));
    std::string garbled = kBlocks;
    garbled.replace(garbled.find("0.55"), 4, "0.5x");
    check("blocks_garbled_number_fails", throws([&] { read_blocks(write_blocks("test_garbled.txt", garbled)); }));
    check("blocks_missing_file_fails", throws([] { read_blocks(scratch + "/no_such_blocks.txt"); }));
    check("rows_need_lock_points", throws([&] { blocks.require_rows(); }));

    // band 25 predicted halfway in capacitance: period the mean of bands 20 and 30
    Ring ring(blocks, 25);
    double slope = 0;
    const double predicted = ring.hz(0.8, &slope);
    const double expected = 2 / (1 / 1000e6 + 1 / 1250e6);
    check("ring_band_prediction", std::fabs(predicted / expected - 1) < 1e-9,
          text("%.3f MHz against %.3f MHz", predicted / 1e6, expected / 1e6));
    check("ring_interpolation", std::fabs(Ring(blocks, 20).hz(0.6, &slope) - 900e6) < 1 && std::fabs(slope - 500e6) < 1);
  }

  // warm and cool tables, and a second table of one band scaling every other band by its ratio
  {
    Blocks blocks;
    const bool read = !throws([&] { blocks = read_blocks(write_blocks("test_warm.txt", std::string(kBlocks) + kWarm)); });
    check("blocks_drift_read", read && blocks.has_drift && blocks.drift_n == 16 && blocks.warm.temp_c == 67 &&
                                   blocks.cool.temp_c == -13 && blocks.warm.ring_mhz.count(30) == 1);
    std::string missing = std::string(kBlocks) + kWarm;
    missing.replace(missing.find("cool_temp_c"), 11, "# cool_temp");
    check("blocks_drift_missing_key_fails", throws([&] { read_blocks(write_blocks("test_warm_missing.txt", missing)); }));
    std::string unsimulated = std::string(kBlocks) + kWarm;
    unsimulated.replace(unsimulated.find("ring_vctrl_v_warm"), 17, "# ring_vctrl_v_warm");
    unsimulated.replace(unsimulated.find("ring_mhz_warm_band_30"), 21, "# ring_mhz_warm_band_30");
    Blocks partial;
    const bool partial_read = !throws([&] { partial = read_blocks(write_blocks("test_warm_partial.txt", unsimulated)); });
    check("blocks_drift_side_not_simulated", partial_read && partial.warm.ring_mhz.empty() && partial.warm.temp_c == 67 &&
                                                 partial.cool.ring_mhz.count(30) == 1);

    blocks.supply2 = blocks.warm;
    blocks.has_supply2 = true;
    for (int band : {20, 30}) {
      Ring ring(blocks, band);
      double nominal_slope = 0, slope = 0;
      const double nominal = ring.hz(0.6, &nominal_slope);
      ring.set_supply_fraction(1);
      const double warm = ring.hz(0.6, &slope);
      check("ring_one_band_ratio_" + std::to_string(band),
            std::fabs(warm / nominal - 1.01) < 1e-9 && std::fabs(slope / nominal_slope - 1.01) < 1e-9,
            text("%.6f and %.6f against 1.01", warm / nominal, slope / nominal_slope));
    }
  }

  // RC filter: a unit step held long has area h - 1/w1 - 1/w2 and ends at the input
  {
    RcFilter filter(8.2e6, 16.4e6);
    const double h = 2e-6;
    const double area = filter.hold(1.0, h);
    const double expected = h - 1 / (2 * M_PI * 8.2e6) - 1 / (2 * M_PI * 16.4e6);
    check("rc_filter_step_area", std::fabs(area / expected - 1) < 1e-9 && std::fabs(filter.output() - 1) < 1e-9,
          text("%.6e against %.6e", area, expected));
  }

  // the step command's condition: a 100 ps later reference reads about -100 ps at the step, and settles
  {
    const Blocks blocks = read_blocks(write_blocks("test_blocks.txt", kBlocks));
    StepSettings settings;
    settings.band = 20;
    settings.preset_code = (0.8 - 0.55) / 0.0025;
    settings.divide_ratio = 20;
    settings.step_cycle = 25;
    settings.cycles = 200;
    double lock_error = NAN;
    std::vector<double> errors;
    try {
      lock_error = step_response(blocks, settings, scratch + "/test_step.csv");
      std::ifstream csv(scratch + "/test_step.csv");
      std::string line;
      std::getline(csv, line);
      while (std::getline(csv, line)) errors.push_back(std::stod(line.substr(line.find(',') + 1)));
    } catch (const std::exception& error) {
      std::printf("step run: %s\n", error.what());
    }
    const bool sized = errors.size() == 200;
    check("step_sign", sized && errors[25] < -80 && errors[25] > -110 && std::fabs(errors[24]) < 20,
          sized ? text("%.1f ps at the step, %.1f ps before", errors[25], errors[24]) : "no trajectory");
    check("step_settles", lock_error < 30, text("lock error %.2f ps over the last 40 cycles", lock_error));
  }

  // test conditions of the library, on pll_core started in lock at 1000 MHz (band 20, 1.25 MHz a code)
  {
    const Blocks blocks = read_blocks(write_blocks("test_blocks.txt", kBlocks));
    // the loop at band 20 and code 100, out of reset and 200 cycles on
    auto started = [](const Blocks& parameters) {
      CoreSettings core;
      core.band = 20;
      core.preset_code = 100;
      PllOptions options;
      options.device_noise = false;
      options.band = 20;
      options.start_code = 100;
      auto pll = std::make_unique<Pll>(parameters, make_core_logic(core), options);
      pll->run(2);
      pll->set_reset(false);
      pll->run(200);
      return pll;
    };
    auto integral_after = [&](const std::function<void(Pll&)>& condition, long cycles) {
      auto pll = started(blocks);
      condition(*pll);
      pll->run(cycles);
      return pll->logic().integral_codes();
    };
    // 100 ppm is 0.08 codes, small enough for the loop to track without slipping a cycle
    const double offset = integral_after([](Pll& pll) { pll.set_frequency_offset(1e-4); }, 5000);
    check("hook_frequency_offset", std::fabs(offset - 99.92) < 0.02, text("integral %.3f codes against 99.920", offset));
    const double warm = integral_after([](Pll& pll) { pll.set_temperature_scale(1 - 1e-4); }, 5000);
    check("hook_temperature_scale", std::fabs(warm - 100.08) < 0.02, text("integral %.3f codes against 100.080", warm));
    const double drift = integral_after([](Pll& pll) { pll.drift_lock_code(4, 20e-6); }, 20000);
    check("hook_lock_code_drift", std::fabs(drift - 104) < 0.5, text("integral %.2f codes against 104", drift));
    // the tables of a ring 1% faster (10 MHz, 8 codes at 1.25 MHz a code) pull the code down
    Blocks faster = blocks;
    faster.supply2 = read_blocks(write_blocks("test_warm.txt", std::string(kBlocks) + kWarm)).warm;
    faster.has_supply2 = true;
    auto pll = started(faster);
    pll->ramp_supply(1, 100e-6);
    pll->run(2500);
    const double halfway = pll->logic().integral_codes();
    pll->run(20000);
    const double ramped = pll->logic().integral_codes();
    check("drift_tables_ramp", std::fabs(halfway - 96) < 0.3 && std::fabs(ramped - 92) < 0.3,
          text("integral %.2f codes halfway against 96, %.2f at the end against 92", halfway, ramped));
    const double forced = integral_after([](Pll& pll) { pll.force_detector(1); }, 1000);
    const double expected = 100 - 1000 * 246 / 65536.0;
    check("hook_forced_detector", std::fabs(forced - expected) < 0.1,
          text("integral %.2f codes against %.2f", forced, expected));
  }

  // cold start with the detector held one way never locks: the limit comes back, and the run goes on
  {
    const Blocks blocks = read_blocks(write_blocks("test_blocks.txt", kBlocks));
    RunSettings settings;
    settings.device_noise = false;
    settings.reference_jitter_ps = 0;
    Experiment held(blocks, settings);
    held.pll().force_detector(1);
    double us = NAN;
    const bool ran = !throws([&] { us = held.start(100); });
    check("cold_start_without_lock_reads_limit", ran && us == 100 && !held.start_locked() &&
                                                     held.lock_events().losses() == 0,
          text("%.1f us against 100", us));
  }

  // temperature drift runs: 1% faster holds lock and moves the code by its share; 30% faster loses it
  {
    const Blocks blocks = read_blocks(write_blocks("test_warm.txt", std::string(kBlocks) + kWarm));
    const DriftRun small = temperature_drift(blocks, blocks.warm, 0, 3, 20000, 20000);
    Ring ring(blocks, small.band);
    double slope = 0;
    const double lsb = Dac(blocks.nominal).lsb_v();
    const double f = ring.hz(Dac(blocks.nominal).volts(uint8_t(std::lround(small.start_code))), &slope);
    const double expected = -0.01 * f / (slope * lsb);
    check("drift_small_held", !small.lost() && small.losses == 0 &&
                                  std::fabs((small.end_code - small.start_code) / expected - 1) < 0.15,
          text("code moved %.2f against %.2f", small.end_code - small.start_code, expected));
    Blocks far = blocks;
    for (auto& [band, table] : far.warm.ring_mhz)
      for (double& mhz : table) mhz *= 1.3 / 1.01;
    const DriftRun large = temperature_drift(far, far.warm, 0, 3, 20000, 20000);
    check("drift_large_lost", large.lost(), text("lowest code %.0f, %.0f losses", large.lowest_code, large.losses));
  }

  std::printf("%d passed, %d failed\n", passed, failed);
  return failed == 0 ? 0 : 1;
}

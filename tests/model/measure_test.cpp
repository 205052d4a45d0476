// Known-answer tests of the model's measurements, its blocks-file reader and its parts
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <functional>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "blocks.h"
#include "dac.h"
#include "drift_relock.h"
#include "experiment.h"
#include "measure.h"
#include "pll.h"
#include "rc_filter.h"
#include "reference.h"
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

// A recursive filter y[k] = sum b[i] x[k-i] - sum a[i] y[k-i] (a[0] = 1), its response at hz and its
// first -3 dB point going up, by bisection between bins of 1 kHz
struct Filter {
  std::vector<double> b, a;

  std::vector<double> apply(const std::vector<double>& x) const {
    std::vector<double> y(x.size(), 0);
    for (size_t k = 0; k < x.size(); k++) {
      double sum = 0;
      for (size_t i = 0; i < b.size() && i <= k; i++) sum += b[i] * x[k - i];
      for (size_t i = 1; i < a.size() && i <= k; i++) sum -= a[i] * y[k - i];
      y[k] = sum;
    }
    return y;
  }
  double gain2(double hz, double sample_hz) const {
    const std::complex<double> z = std::polar(1.0, -2 * M_PI * hz / sample_hz);
    std::complex<double> top = 0, bottom = 0, power = 1;
    for (size_t i = 0; i < std::max(a.size(), b.size()); i++) {
      if (i < b.size()) top += b[i] * power;
      if (i < a.size()) bottom += a[i] * power;
      power *= z;
    }
    return std::norm(top / bottom);
  }
  double corner_hz(double sample_hz) const {
    double low = 1e3;
    while (gain2(low + 1e3, sample_hz) >= 0.5) low += 1e3;
    double high = low + 1e3;
    for (int i = 0; i < 60; i++) {
      const double middle = (low + high) / 2;
      (gain2(middle, sample_hz) >= 0.5 ? low : high) = middle;
    }
    return low;
  }
};

// first-order low-pass with |H|^2 = 1/2 at hz
Filter first_order(double hz, double sample_hz) {
  const double c = std::cos(2 * M_PI * hz / sample_hz);
  const double a = (2 - c) - std::sqrt((2 - c) * (2 - c) - 1);
  return {{1 - a}, {1, -a}};
}

// a loop's closed-loop response (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2), peaking about
// 2.1 dB at zeta = 0.7, by the bilinear transform
Filter second_order(double natural_hz, double zeta, double sample_hz) {
  const double w = 2 * M_PI * natural_hz, k = 2 * sample_hz;
  const double b1 = 2 * zeta * w, b0 = w * w;
  const double a0 = k * k + b1 * k + b0;
  return {{(b1 * k + b0) / a0, 2 * b0 / a0, (b0 - b1 * k) / a0},
          {1, (2 * b0 - 2 * k * k) / a0, (k * k - b1 * k + b0) / a0}};
}

// the bandwidth stimulus over 2^20 samples, and its response through a filter with a sign, plus
// white noise of 8 rms and slow wander of 10 rms (20 kHz corner), both far above any tone
constexpr long kToneRecord = 1L << 20;

struct ToneCase {
  std::vector<double> stimulus, output, hz;
};

ToneCase tone_case(const Filter& filter, double sign, const PhaseTones& tones = bandwidth_stimulus(kToneRecord)) {
  ToneCase out;
  out.stimulus.resize(kToneRecord);
  for (long k = 0; k < kToneRecord; k++) out.stimulus[k] = tones.ps(k);
  for (const Tone& tone : tones.tones()) out.hz.push_back(tone.hz);
  out.output = filter.apply(out.stimulus);
  std::mt19937_64 random(11);
  std::normal_distribution<double> gaussian(0, 1);
  const double decay = std::exp(-2 * M_PI * 20e3 / 50e6);
  double wander = 0;
  for (long k = 0; k < kToneRecord; k++) {
    wander = decay * wander + 10 * std::sqrt(1 - decay * decay) * gaussian(random);
    out.output[k] = sign * out.output[k] + 8 * gaussian(random) + wander;
  }
  return out;
}

double tone_bandwidth_or_nan(const ToneCase& data) {
  try {
    return tone_bandwidth(tone_transfer(data.stimulus, data.output, 50e6, data.hz)).hz;
  } catch (const std::exception&) {
    return NAN;
  }
}

// vctrl 0.55 V at code 0 and 2.5 mV a code, with the codes below `below` lowered by `extra` codes, so
// the step from below - 1 to below is 1 + extra codes
std::string dac_table(const std::string& suffix, int below = 0, double extra = 0) {
  std::string line = "dac_table_v" + suffix + " =";
  for (int code = 0; code < 256; code++) line += text(" %.7f", 0.55 + 0.0025 * (code - (code < below ? extra : 0.0)));
  return line + "\n";
}

const std::string kBlocksUntabled =
    "corner = tt\nvdd_v = 1.8\ntemp_c = 27\nsource = schematic\nrun = test input\n"
    "dac_zero_v = 0.55\ndac_bit_v = 0.0025 0.005 0.01 0.02 0.04 0.08 0.16 0.32\n"
    "lpf_pole1_mhz = 8.2\nlpf_pole2_mhz = 16.4\n"
    "ring_vctrl_v = 0.4 0.8 1.2\n"
    "ring_mhz_band_20 = 800 1000 1200\n"
    "ring_mhz_band_30 = 1000 1250 1500\n"
    "bpd_offset_ps = 0\ndiv_delay_ps = 400\n";

const std::string kBlocks = kBlocksUntabled + dac_table("");

// the same tuning path 1% faster at 67 C, measured in band 30 alone
const std::string kWarm =
    "drift_n = 16\nwarm_temp_c = 67\ncool_temp_c = -13\n"
    "dac_zero_v_warm = 0.55\ndac_bit_v_warm = 0.0025 0.005 0.01 0.02 0.04 0.08 0.16 0.32\n"
    "ring_vctrl_v_warm = 0.4 0.8 1.2\nring_mhz_warm_band_30 = 1010 1262.5 1515\n"
    "dac_zero_v_cool = 0.55\ndac_bit_v_cool = 0.0025 0.005 0.01 0.02 0.04 0.08 0.16 0.32\n"
    "ring_vctrl_v_cool = 0.4 0.8 1.2\nring_mhz_cool_band_30 = 990 1237.5 1485\n" + dac_table("_warm") +
    dac_table("_cool");

std::string scratch = "build/model";

std::string write_blocks(const std::string& name, const std::string& body) {
  const std::string path = scratch + "/" + name;
  std::ofstream(path) << body;
  return path;
}

// a logic that holds band 30, code 128 and N = 20 with the bias on, and counts the divider's edges
class HeldLogic : public Logic {
 public:
  long edges = 0;
  void set_reset(bool) override {}
  void set_early(bool) override {}
  void set_bus(bool, bool, int, uint16_t) override {}
  void clock(bool) override {}
  void divider_edge() override { edges++; }
  uint8_t code() const override { return 128; }
  int band() const override { return 30; }
  int divide_ratio() const override { return 20; }
  bool bias_enabled() const override { return true; }
  bool locked() const override { return false; }
  bool loss_of_lock() const override { return false; }
  uint16_t bus_data() const override { return 0; }
  uint16_t g() const override { return 4096; }
  std::vector<double> taps() const override { return {}; }
  double s_codes() const override { return 0; }
  double integral_codes() const override { return 128; }
  double remainder_codes() const override { return 0; }
  bool converged() const override { return false; }
  bool failed() const override { return false; }
  int state() const override { return 1; }
  uint32_t word_step() const override { return 0; }
  uint16_t g_inverse() const override { return 4096; }
};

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

  // the bandwidth stimulus: each tone on an exact bin of its window, and a sine of known value
  {
    const PhaseTones plan = bandwidth_stimulus(1L << 22);
    bool on_bins = plan.tones().size() >= 3;
    for (const Tone& tone : plan.tones()) {
      const double bin = tone.hz * double(1L << 22) / 50e6;
      on_bins = on_bins && std::fabs(bin - std::round(bin)) < 1e-9 && bin > 0;
    }
    check("stimulus_tones_on_bins", on_bins);
    const PhaseTones single({{50e6 / 8, 2.0, 0.0}}, 50e6);
    check("stimulus_sine", std::fabs(single.ps(2) - 2) < 1e-12 && std::fabs(single.ps(6) + 2) < 1e-12 &&
                               std::fabs(single.ps(4)) < 1e-12,
          text("%.6f at cycle 2 against 2, %.6f at cycle 6 against -2", single.ps(2), single.ps(6)));
  }

  // lock-in bandwidth of known transfers under noise far above the tones: a first-order low-pass at
  // 2 MHz, the same at half and twice that, and a second-order loop response with peaking
  {
    // the tones at 4 and 5.66 MHz are weak, so twice the bandwidth is read within 10%
    struct Known {
      const char* name;
      Filter filter;
      double tolerance;
    };
    const Known cases[] = {{"lockin_first_order", first_order(2e6, fs), 0.03},
                           {"lockin_second_order", second_order(1.1e6, 0.7, fs), 0.03},
                           {"lockin_second_order_peaking", second_order(0.9e6, 0.5, fs), 0.03},
                           {"lockin_half_bandwidth", first_order(1.1e6, fs), 0.03},
                           {"lockin_twice_bandwidth", first_order(4.4e6, fs), 0.1}};
    for (const Known& known : cases) {
      const double expected = known.filter.corner_hz(fs);
      const double measured = tone_bandwidth_or_nan(tone_case(known.filter, 1));
      check(known.name, std::fabs(measured / expected - 1) < known.tolerance,
            text("%.4f MHz against %.4f MHz", measured / 1e6, expected / 1e6));
    }

    // the error of |H| that the lock-in gives against the white noise's own: sqrt(2 sigma^2 / L) / A
    const Filter flat = first_order(2e6, fs);
    const ToneCase data = tone_case(flat, 1);
    const std::vector<TonePoint> points = tone_transfer(data.stimulus, data.output, 50e6, data.hz);
    const PhaseTones plan = bandwidth_stimulus(kToneRecord);
    const double expected = std::sqrt(2 * 64.0 / double(kToneRecord)) / plan.tones()[3].amplitude_ps;
    check("lockin_error_estimate", std::fabs(points[3].error / expected - 1) < 0.2,
          text("%.5f against %.5f at 2 MHz", points[3].error, expected));
    const double gain = std::sqrt(flat.gain2(points[3].hz, fs));
    check("lockin_tone_reading", std::fabs(std::abs(points[3].transfer) - gain) < 4 * expected,
          text("|H| %.4f against %.4f", std::abs(points[3].transfer), gain));

    // tones that repeat every quarter of the record: the mean of the quarters' transfers is the whole
    // record's, which lets the rows measure a long window a chunk at a time
    {
      const ToneCase whole = tone_case(flat, 1, bandwidth_stimulus(kToneRecord / 4));
      const std::vector<TonePoint> all = tone_transfer(whole.stimulus, whole.output, 50e6, whole.hz);
      std::vector<std::complex<double>> mean(all.size(), 0);
      for (long quarter = 0; quarter < 4; quarter++) {
        const auto from = quarter * (kToneRecord / 4), to = from + kToneRecord / 4;
        const std::vector<double> stimulus(whole.stimulus.begin() + from, whole.stimulus.begin() + to);
        const std::vector<double> output(whole.output.begin() + from, whole.output.begin() + to);
        const std::vector<TonePoint> part = tone_transfer(stimulus, output, 50e6, whole.hz);
        for (size_t i = 0; i < part.size(); i++) mean[i] += part[i].transfer / 4.0;
      }
      double worst = 0;
      for (size_t i = 0; i < all.size(); i++) worst = std::max(worst, std::abs(mean[i] - all[i].transfer));
      check("lockin_chunks_match_whole", worst < 1e-9, text("largest difference %.2e", worst));
    }

    // the same points in the opposite order give the same answer
    std::vector<TonePoint> reversed(points.rbegin(), points.rend());
    check("lockin_order", tone_bandwidth(points).hz == tone_bandwidth(reversed).hz);

    // a swapped sign, an output read against the modulated reference (H - 1) and an output that does
    // not track at all each fail, and their figure reads 0
    ToneCase swapped = tone_case(flat, -1);
    ToneCase against_modulated = data;
    for (long k = 0; k < kToneRecord; k++) against_modulated.output[k] -= against_modulated.stimulus[k];
    ToneCase untracked = data;
    const std::vector<double> response = flat.apply(data.stimulus);
    for (long k = 0; k < kToneRecord; k++) untracked.output[k] -= response[k];
    for (const auto& [name, bad] : {std::pair{"lockin_swapped_sign_fails", &swapped},
                                    std::pair{"lockin_modulated_reference_fails", &against_modulated},
                                    std::pair{"lockin_no_tracking_fails", &untracked}}) {
      const std::vector<TonePoint> read = tone_transfer(bad->stimulus, bad->output, 50e6, bad->hz);
      bool tracking_error = false;
      try {
        tone_bandwidth(read);
      } catch (const NoTracking&) {
        tracking_error = true;
      } catch (const std::exception&) {
      }
      const BandwidthFigure figure = tone_bandwidth_figure(read);
      check(name, tracking_error && figure.hz == 0 && !figure.note.empty(),
            text("lowest tone %.3f, figure %.3f MHz", read.front().transfer.real(), figure.hz / 1e6));
    }

    // an all-pass never falls 3 dB: the figure is the highest tone, over the specification's range
    const std::vector<TonePoint> all_pass = tone_transfer(data.stimulus, data.stimulus, 50e6, data.hz);
    const BandwidthFigure top = tone_bandwidth_figure(all_pass);
    check("lockin_no_crossing_reads_top", std::fabs(top.hz - data.hz.back()) < 1 && !top.note.empty(),
          text("%.4f MHz", top.hz / 1e6));

    // a garbled or mismatched record fails
    ToneCase garbled = data;
    garbled.output[5000] = NAN;
    check("lockin_garbled_fails", throws([&] { tone_transfer(garbled.stimulus, garbled.output, 50e6, garbled.hz); }));
    check("lockin_unequal_lengths_fail", throws([&] {
            tone_transfer(data.stimulus, std::vector<double>(data.output.begin(), data.output.end() - 1), 50e6, data.hz);
          }));
    const std::vector<double> cut_stimulus(data.stimulus.begin(), data.stimulus.end() - 1000);
    const std::vector<double> cut_output(data.output.begin(), data.output.end() - 1000);
    check("lockin_tone_off_bin_fails", throws([&] { tone_transfer(cut_stimulus, cut_output, 50e6, data.hz); }));
    std::vector<Tone> fewer = plan.tones();
    fewer.erase(fewer.begin() + 3);
    const ToneCase missing = tone_case(flat, 1, PhaseTones(fewer, 50e6));
    check("lockin_missing_tone_fails", throws([&] { tone_transfer(missing.stimulus, missing.output, 50e6, data.hz); }));
    check("lockin_no_tones_fails", throws([&] { tone_transfer(data.stimulus, data.output, 50e6, {}); }));
    check("lockin_short_record_fails",
          throws([&] { tone_transfer(std::vector<double>(100, 1), std::vector<double>(100, 1), 50e6, {1e6}); }));
  }

  // -3 dB between tones, linear in dB and log frequency: |H|^2 of 1/sqrt(2) at 2 MHz and 1/(4 sqrt(2)) at
  // 4 MHz cross at 2 * 2^0.25 MHz
  {
    const std::vector<TonePoint> points{
        {1e6, 0.95, 0.01}, {2e6, std::pow(0.5, 0.25), 0.01}, {4e6, std::sqrt(0.25 * std::sqrt(0.5)), 0.01}};
    const ToneBandwidth crossing = tone_bandwidth(points);
    check("tone_interpolation", std::fabs(crossing.hz - 2e6 * std::pow(2, 0.25)) < 1,
          text("%.6f MHz against %.6f MHz", crossing.hz / 1e6, 2 * std::pow(2, 0.25)));
    check("tone_interpolation_error", crossing.error_hz > 0 && crossing.error_hz < 0.1 * crossing.hz,
          text("%.4f MHz", crossing.error_hz / 1e6));
    check("tone_bandwidth_two_tones_fail", throws([&] { tone_bandwidth({points[0], points[1]}); }));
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

  // a bent table: secants 500 and 250 MHz/V, knot slope their harmonic mean, 333.3 MHz/V, the same on
  // both sides of the knot; the start slope (3 x 500 - 250) / 2 = 625 MHz/V; halfway between the first
  // two knots 900 MHz + 0.05 V x (625 - 333.3) MHz/V = 914.58 MHz, above the chord's 900
  {
    std::string bent = kBlocks;
    bent.replace(bent.find("800 1000 1200"), 13, "800 1000 1100");
    Blocks blocks;
    const bool read = !throws([&] { blocks = read_blocks(write_blocks("test_bent.txt", bent)); });
    double at_knot = 0, below = 0, above = 0, start = 0, mid_slope = 0;
    const Ring ring(blocks, 20);
    const double knot = read ? ring.hz(0.8, &at_knot) : 0;
    if (read) {
      ring.hz(0.8 - 1e-9, &below);
      ring.hz(0.8 + 1e-9, &above);
      ring.hz(0.4, &start);
    }
    const double mid = read ? ring.hz(0.6, &mid_slope) : 0;
    check("ring_knot_slope", read && std::fabs(knot - 1000e6) < 1 && std::fabs(at_knot - 1e9 / 3) < 1e3 &&
                                 std::fabs(below - above) < 1e3 && std::fabs(start - 625e6) < 1e3,
          text("slope %.3f MHz/V at the knot, %.3f MHz/V at the start", at_knot / 1e6, start / 1e6) +
              text(" (%.3f below, %.3f above)", below / 1e6, above / 1e6));
    check("ring_bent_midpoint", read && std::fabs(mid - 914.5833e6) < 1e3 && mid_slope > 333e6 && mid_slope < 625e6,
          text("%.4f MHz, slope %.3f MHz/V", mid / 1e6, mid_slope / 1e6));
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

  // one side of the drift alone, as at ss_hot and ff_cold
  {
    std::string warm_only = std::string(kBlocks) + kWarm;
    for (const char* key : {"cool_temp_c", "ring_vctrl_v_cool", "ring_mhz_cool_band_30", "dac_zero_v_cool", "dac_bit_v_cool",
                            "dac_table_v_cool"})
      warm_only.replace(warm_only.find(key), 0, "# ");
    Blocks blocks;
    const bool read = !throws([&] { blocks = read_blocks(write_blocks("test_warm_only.txt", warm_only)); });
    check("blocks_drift_one_side", read && blocks.has_warm && !blocks.has_cool && blocks.warm.ring_mhz.count(30) == 1);
  }

  // DAC table: a step of 1.5 LSB at 127/128 is read as it stands, and never rebuilt from the bits
  {
    std::string table = "dac_table_v =";
    for (int code = 0; code < 256; code++) table += text(" %.7f", 0.55 + 0.0025 * (code + (code >= 128 ? 0.5 : 0.0)));
    Blocks blocks;
    const bool read = !throws([&] { blocks = read_blocks(write_blocks("test_table.txt", kBlocksUntabled + table + "\n")); });
    const Dac dac(blocks.nominal);
    const double lsb = read ? dac.lsb_v() : 0;
    check("dac_table_read", read && std::fabs(lsb - 0.0025 * 255.5 / 255) < 1e-9 &&
                                std::fabs(dac.volts(128) - dac.volts(127) - 0.00375) < 1e-9 &&
                                std::fabs(dac.step_v(127.4) - 0.00375) < 1e-9 && std::fabs(dac.step_v(126.9) - 0.0025) < 1e-9 &&
                                std::fabs(dac.code_at(0.55 + 0.0025 * 10.25) - 10.25) < 1e-6 &&
                                std::fabs(dac.code_at(0.55 + 0.0025 * 130) - 129.5) < 1e-6,
          text("mean step %.6f V, step at 127 %.6f V", lsb, read ? dac.step_v(127.4) : 0));
    const Blocks untabled = read_blocks(write_blocks("test_bits.txt", kBlocksUntabled));
    check("dac_without_table_fails", throws([&] { Dac bits(untabled.nominal); }));
    std::string short_table = table.substr(0, table.rfind(' '));
    check("dac_table_short_fails",
          throws([&] { read_blocks(write_blocks("test_table_short.txt", kBlocksUntabled + short_table + "\n")); }));
    std::string falling = table;
    falling.replace(falling.find(" 0.5525000"), 10, " 0.5400000");
    check("dac_table_falling_fails",
          throws([&] { read_blocks(write_blocks("test_table_falling.txt", kBlocksUntabled + falling + "\n")); }));
    std::string garbled = table;
    garbled.replace(garbled.find(" 0.5525000"), 10, " 0.55x5000");
    check("dac_table_garbled_fails",
          throws([&] { read_blocks(write_blocks("test_table_garbled.txt", kBlocksUntabled + garbled + "\n")); }));
    std::string message;
    try {
      blocks.require_rows();
    } catch (const std::exception& error) {
      message = error.what();
    }
    std::string untabled_message;
    try {
      untabled.require_rows();
    } catch (const std::exception& error) {
      untabled_message = error.what();
    }
    check("rows_need_dac_table", message.find("dac_table_v") == std::string::npos &&
                                     untabled_message.find("dac_table_v") != std::string::npos,
          untabled_message);
  }

  // Share of the loop's response within the lags. Without the filter the code acts half a period in
  // lag 1 and half in lag 2; with poles at 8.2 and 16.4 MHz the tail past lag 8 follows from the step
  // response's integral S(t) = t - (w2/w1 (1 - e^-w1 t) - w1/w2 (1 - e^-w2 t)) / (w2 - w1).
  {
    Blocks blocks = read_blocks(write_blocks("test_share.txt", kBlocks));
    const double share = response_share(blocks, 1, 8);
    const double period = 20e-9, w1 = 2 * M_PI * 8.2e6, w2 = 2 * M_PI * 16.4e6;
    auto integral = [&](double t) {
      return t - (w2 / w1 * (1 - std::exp(-w1 * t)) - w1 / w2 * (1 - std::exp(-w2 * t))) / (w2 - w1);
    };
    const double expected = (integral(7.5 * period) - integral(6.5 * period)) / period;
    check("response_share_known", std::fabs(share - expected) < 1e-9, text("%.6f against %.6f", share, expected));
    blocks.pole1_hz = 8.2e6 / 2;
    const double slower = response_share(blocks, 1, 8);
    blocks.pole1_hz = 8.2e9;
    blocks.pole2_hz = 16.4e9;
    const double first_lag = response_share(blocks, 1, 1), two_lags = response_share(blocks, 1, 2);
    check("response_share_without_filter", std::fabs(first_lag - 0.5) < 3e-3 && std::fabs(two_lags - 1) < 1e-3,
          text("lag 1 %.4f, lags 1 and 2 %.4f", first_lag, two_lags));
    check("response_share_slower_pole", slower < share - 0.02, text("%.4f with the first pole halved", slower));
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

  // the step command reads the DAC from the table: a step of 2 codes where the loop holds (100/101)
  // widens the hold's limit cycle, the same step far below it (30/31) leaves the run as it was, and a
  // file without a table or with a garbled one is refused
  {
    struct Trajectory {
      double lock_error = NAN;
      std::vector<double> errors;
    };
    auto stepped = [](const std::string& body, const std::string& name) {
      StepSettings settings;
      settings.band = 20;
      settings.preset_code = (0.8 - 0.55) / 0.0025;
      settings.divide_ratio = 20;
      settings.step_cycle = 25;
      settings.cycles = 200;
      Trajectory run;
      run.lock_error = step_response(read_blocks(write_blocks(name + ".txt", body)), settings, scratch + "/" + name + ".csv");
      std::ifstream csv(scratch + "/" + name + ".csv");
      std::string line;
      std::getline(csv, line);
      while (std::getline(csv, line)) run.errors.push_back(std::stod(line.substr(line.find(',') + 1)));
      return run;
    };
    Trajectory even, at_lock, far;
    const bool ran = !throws([&] {
      even = stepped(kBlocks, "test_step_even");
      at_lock = stepped(kBlocksUntabled + dac_table("", 101, 1), "test_step_at_lock");
      far = stepped(kBlocksUntabled + dac_table("", 31, 1), "test_step_far");
    });
    double apart = ran ? 0 : INFINITY;
    for (size_t i = 0; ran && i < even.errors.size() && i < far.errors.size(); i++)
      apart = std::fmax(apart, std::fabs(far.errors[i] - even.errors[i]));
    check("step_table_step_at_lock", ran && at_lock.lock_error > 2 * even.lock_error,
          text("lock error %.2f ps with the step, %.2f ps without", at_lock.lock_error, even.lock_error));
    check("step_table_step_far", ran && far.errors.size() == 200 && apart < 0.5,
          text("%.3f ps apart at most", apart));
    check("step_without_table_fails", throws([&] { stepped(kBlocksUntabled, "test_step_untabled"); }));
    std::string garbled = kBlocks;
    garbled.replace(garbled.find(" 0.8000000"), 10, " 0.80OOOOO");
    check("step_garbled_table_fails", throws([&] { stepped(garbled, "test_step_garbled"); }));
  }

  // test conditions of the library, on pll_core started in lock at 1000 MHz (band 20, 1.25 MHz a code)
  {
    const Blocks blocks = read_blocks(write_blocks("test_blocks.txt", kBlocks));
    // pll_core at band 20 and code 100, without device noise
    CoreSettings core;
    core.band = 20;
    core.preset_code = 100;
    PllOptions quiet;
    quiet.device_noise = false;
    quiet.band = 20;
    // the loop out of reset and 200 cycles on
    auto started = [&](const Blocks& parameters) {
      PllOptions options = quiet;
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

    // The ring's start phase moves the divider's edges earlier by that fraction of N ring periods.
    // The code reads 0 under reset, where the ring runs at 875 MHz, so a quarter of the count at
    // N = 20 is 5.714 ns at the first reference edge.
    auto first_phase_ns = [&](double start_phase) {
      PllOptions options = quiet;
      options.bias_ready = true;
      options.ring_start_phase = start_phase;
      Pll pll(blocks, make_core_logic(core), options);
      double phase = NAN;
      pll.on_cycle = [&phase](const CycleView& view) {
        if (view.cycle == 0) phase = view.phase_error_s * 1e9;
      };
      pll.run(1);
      return phase;
    };
    const double quarter = first_phase_ns(0.25), half = first_phase_ns(0.5);
    check("hook_ring_start_phase", std::fabs(quarter - half - 0.25 * 20 / 0.875) < 0.01,
          text("first edge %.3f ns at a quarter of the count against %.3f ns at a half", quarter, half));
    check("hook_ring_start_phase_out_of_range_fails",
          throws([&] { first_phase_ns(1); }) && throws([&] { first_phase_ns(-0.1); }) && throws([&] { first_phase_ns(NAN); }));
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


  // drift past the 40 K tables: the share at each code scales with the temperature, on the side's own sign
  {
    const Blocks blocks = read_blocks(write_blocks("test_warm.txt", std::string(kBlocks) + kWarm));
    const SupplyTables hot = drift_tables(blocks, blocks.warm, 107);
    const SupplyTables cold = drift_tables(blocks, blocks.cool, -53);
    const double hot20 = hot.ring_mhz.at(20)[1], hot30 = hot.ring_mhz.at(30)[2], cold30 = cold.ring_mhz.at(30)[1];
    check("drift_tables_scaled", std::fabs(hot20 - 1020) < 0.5 && std::fabs(hot30 - 1530) < 0.5 &&
                                     std::fabs(cold30 - 1225) < 0.5 && hot.dac_table_v == blocks.nominal.dac_table_v,
          text("band 20 at 0.8 V %.1f MHz against 1020, band 30 at 0.8 V cold %.1f against 1225", hot20, cold30));
    Blocks bare = blocks;
    bare.warm.ring_mhz.clear();
    check("drift_tables_refuse", throws([&] { drift_tables(blocks, blocks.warm, -40); }) &&
                                     throws([&] { drift_tables(bare, bare.warm, 107); }) &&
                                     throws([&] { drift_tables(blocks, blocks.warm, 27); }));

    // 2% faster over 80 K holds, and moves the code twice as far as the 1% of the 40 K table
    DriftRelockSettings settings;
    settings.end_c = 107;
    settings.k_per_ms = 80;
    settings.hold = 20000;
    settings.seed = 5;
    const DriftRelockRun held = drift_relock(blocks, blocks.warm, settings);
    Ring ring(blocks, held.band_start);
    double slope = 0;
    const double lsb = Dac(blocks.nominal).lsb_v();
    const double f = ring.hz(Dac(blocks.nominal).volts(uint8_t(std::lround(held.code_start))), &slope);
    const double expected = -0.02 * f / (slope * lsb);
    check("drift_relock_held", held.held_to_end && held.relocks.empty() && held.held_k == 80 && held.relocked() &&
                                   std::fabs((held.code_end - held.code_start) / expected - 1) < 0.15,
          text("code moved %.2f against %.2f", held.code_end - held.code_start, expected));

    // Steepened to twice the headroom, a faster ring rails the code at 0 about halfway and relocks in a
    // slower band; a slower one rails it at 255 and relocks in a faster band.
    settings.headroom_multiple = 2;
    settings.k_per_ms = 8;
    for (const bool warm : {true, false}) {
      settings.end_c = warm ? 107 : -53;
      const DriftRelockRun run = drift_relock(blocks, warm ? blocks.warm : blocks.cool, settings);
      // A loss in the end band toward which the drift pushes has no band left to relock in, so it may
      // stay unlocked; every other loss must relock on the right side.
      const int end_band = warm ? 0 : 31;
      bool good = !run.relocks.empty() && run.relocks.front().band_before != end_band;
      for (const Relock& relock : run.relocks) {
        const bool rail = warm ? relock.code_before <= 3 : relock.code_before >= 252;
        const bool exhausted = relock.band_before == end_band && !relock.locked;
        good = good && relock.flag && rail &&
               (exhausted || (relock.searched && relock.us() > 2 && relock.us() < 40 &&
                              (warm ? relock.band_after < relock.band_before : relock.band_after > relock.band_before)));
      }
      const Relock first = run.relocks.empty() ? Relock() : run.relocks.front();
      check(warm ? "drift_relock_faster" : "drift_relock_slower",
            good && run.held_k > 0.3 * 80 && run.held_k < 0.7 * 80,
            text("first loss after %.1f K of 80, code %.0f", run.held_k, first.code_before) +
                text(", band %.0f to %.0f", first.band_before, first.band_after) +
                text(", %.2f us, %.0f losses", first.us(), double(run.relocks.size())) + [&] {
                  std::string all;
                  for (const Relock& r : run.relocks)
                    all += text("; loss at %.1f C band %.0f", r.loss_c, r.band_before) +
                           text(" code %.0f to band %.0f", r.code_before, r.band_after) +
                           text(" in %.2f us flag ", r.us()) + (r.flag ? "1" : "0") + (r.searched ? " searched" : "");
                  return all;
                }());
    }
  }

  // ring start-up table: read, interpolated, held beyond its ends, and refused when malformed
  {
    const std::string table = "ring_start_us = 0.5 1 2 6\nring_start_ratio = 0 0.8 1.2 1\n";
    Blocks blocks;
    const bool read = !throws([&] { blocks = read_blocks(write_blocks("test_start.txt", kBlocks + table)); });
    check("ring_start_read", read && blocks.has_ring_start && blocks.ring_start_us.size() == 4);
    check("ring_start_interpolated",
          read && std::fabs(blocks.ring_start_at(1.5) - 1.0) < 1e-12 && std::fabs(blocks.ring_start_at(0.75) - 0.4) < 1e-12 &&
              std::fabs(blocks.ring_start_at(4) - 1.1) < 1e-12,
          read ? text("%.3f at 1.5 us, %.3f at 0.75 us", blocks.ring_start_at(1.5), blocks.ring_start_at(0.75)) : "");
    check("ring_start_held_beyond", read && blocks.ring_start_at(0.1) == 0 && blocks.ring_start_at(20) == 1);
    check("ring_start_absent_is_settled", read_blocks(write_blocks("test_blocks.txt", kBlocks)).ring_start_at(0.1) == 1);
    const std::vector<std::pair<std::string, std::string>> bad = {
        {"times_alone", "ring_start_us = 0.5 1\n"},
        {"ratios_alone", "ring_start_ratio = 0.5 1\n"},
        {"lengths", "ring_start_us = 0.5 1 2\nring_start_ratio = 0.5 1\n"},
        {"falling_time", "ring_start_us = 1 0.5 2\nring_start_ratio = 0.5 0.8 1\n"},
        {"negative", "ring_start_us = 0.5 1 2\nring_start_ratio = -0.1 0.8 1\n"},
        {"unsettled_end", "ring_start_us = 0.5 1 2\nring_start_ratio = 0.5 0.8 1.1\n"},
        {"garbled", "ring_start_us = 0.5 1 2\nring_start_ratio = 0.5 O.8 1\n"},
        {"one_time", "ring_start_us = 1\nring_start_ratio = 1\n"}};
    for (const auto& [name, body] : bad)
      check("ring_start_" + name + "_fails", throws([&] { read_blocks(write_blocks("test_start_bad.txt", kBlocks + body)); }));
  }

  // the ring follows the table from bias_en: half speed for 2 us, then settled
  {
    const Blocks blocks =
        read_blocks(write_blocks("test_start.txt", kBlocks + "ring_start_us = 0 1.99 2 10\nring_start_ratio = 0.5 0.5 1 1\n"));
    auto logic = std::make_unique<HeldLogic>();
    HeldLogic* held = logic.get();
    PllOptions options;
    options.device_noise = false;
    Pll pll(blocks, std::move(logic), options);
    std::vector<long> edges;
    pll.on_cycle = [&](const CycleView&) { edges.push_back(held->edges); };
    pll.run(200);
    double slope = 0;
    const double f = Ring(blocks, 30).hz(Dac(blocks.nominal).volts(128), &slope);
    const double early = edges[90] - edges[10], late = edges[190] - edges[110];
    const double expected = f / 20 * 1.6e-6;
    check("ring_start_follows_table",
          std::fabs(early - 0.5 * expected) <= 1.5 && std::fabs(late - expected) <= 1.5,
          text("%.0f and %.0f divider edges", early, late) + text(" against %.1f and %.1f", 0.5 * expected, expected));
  }

  std::printf("%d passed, %d failed\n", passed, failed);
  return failed == 0 ? 0 : 1;
}

#include "experiment.h"

#include <cmath>
#include <stdexcept>
#include <string>

#include "measure.h"

namespace paced {

Experiment::Experiment(const Blocks& blocks, const RunSettings& settings) : blocks_(blocks), settings_(settings) {
  PllOptions options;
  options.seed = settings.seed;
  options.reference_jitter_ps = settings.reference_jitter_ps;
  options.device_noise = settings.device_noise;
  options.rc_filter = settings.rc_filter;
  options.separate_sources = settings.separate_sources;
  options.track_dither = settings.track_dither;
  options.ring_start_phase = settings.ring_start_phase;
  pll_ = std::make_unique<Pll>(blocks, make_control_logic(settings.taps), options);
  pll_->on_cycle = [this](const CycleView& view) {
    lock_events_.add(pll_->logic().locked());
    if (!recording_) return;
    record_.reference_ps.push_back(view.reference_jitter_s * 1e12);
    record_.output_ps.push_back((view.phase_error_s + view.reference_jitter_s) * 1e12);
    record_.detector_ps.push_back(view.detector_input_s * 1e12);
    record_.dither_ps.push_back(view.dither_s * 1e12);
    record_.detector_noise_ps.push_back(view.detector_noise_s * 1e12);
    record_.g.push_back(pll_->logic().g() / 4096.0);
    if (!pll_->logic().locked()) record_.unlocked++;
    record_.s_codes.push_back(pll_->logic().s_codes());
    record_.nkt_ps.push_back(pll_->nkt_ps());
    record_.code.push_back(view.code);
    if (record_.sources_hz.size() != pll_->noise_sources()) record_.sources_hz.resize(pll_->noise_sources());
    for (size_t i = 0; i < pll_->noise_sources(); i++) record_.sources_hz[i].push_back(pll_->noise_share_hz(i));
  };
}

uint16_t Experiment::control(bool estimator) const {
  return uint16_t(1 | (estimator ? 2 : 0) | (freeze_ ? 4 : 0) | (settings_.quantizer << 5));
}

double Experiment::start(double limit_us) {
  Pll& pll = *pll_;
  pll.run(2);
  pll.set_reset(false);
  pll.run(1);
  const double release = pll.time_s();
  if (settings_.quantizer < 0) settings_.quantizer = pll.bus_read(0) >> 5 & 3;
  pll.bus_write(0, control(false));
  if (settings_.divide_ratio != 16) pll.bus_write(1, uint16_t(settings_.divide_ratio));
  const long limit = long(limit_us * 50);
  for (long k = 0; k < limit; k++) {
    if (pll.logic().locked()) {
      start_locked_ = true;
      return (pll.time_s() - 0.5 / 50e6 - release) * 1e6;
    }
    pll.run(1);
  }
  start_locked_ = false;
  return limit_us;
}

void Experiment::enable_estimator(bool on) {
  estimator_ = on;
  pll_->bus_write(0, control(on));
}

void Experiment::set_freeze(bool on) {
  freeze_ = on;
  pll_->bus_write(0, control(estimator_));
}

void Experiment::set_g_preset(double g) { pll_->bus_write(8, uint16_t(std::lround(g * 4096))); }

void Experiment::run(long cycles, bool record) {
  recording_ = record;
  pll_->run(cycles);
  recording_ = false;
}

double Experiment::kbpd_per_ps() const {
  const double sigma = rms(record_.detector_ps);
  return 2 * density_at_zero(record_.detector_ps, 0.2 * sigma);
}

double Experiment::kbpd_dither_slope_per_ps() const {
  const std::vector<double>& dither = record_.dither_ps;
  if (dither.empty() || dither.size() != record_.detector_ps.size()) throw MeasureError("no record of the dither");
  double mean = 0;
  for (double m : dither) mean += m;
  mean /= double(dither.size());
  double product = 0, square = 0;
  for (size_t i = 0; i < dither.size(); i++) {
    const double sign = record_.detector_ps[i] < 0 ? -1 : 1;
    product += sign * (dither[i] - mean);
    square += (dither[i] - mean) * (dither[i] - mean);
  }
  if (!(square > 0)) throw MeasureError("the dither record is flat");
  return product / square;
}

double Experiment::kbpd_gaussian_per_ps() const { return std::sqrt(2 / M_PI) / rms(record_.detector_ps); }

double Experiment::nkt_ps() const {
  if (record_.nkt_ps.empty()) throw MeasureError("no recorded cycles for N*KT");
  double sum = 0;
  for (double value : record_.nkt_ps) sum += value;
  return sum / double(record_.nkt_ps.size());
}

double Experiment::loop_gain() const { return nkt_ps() * kbpd_per_ps(); }

double Experiment::loop_gain_at_target() const {
  auto point = blocks_.lock.find(settings_.divide_ratio);
  if (point == blocks_.lock.end())
    throw std::runtime_error("no lock point for N = " + std::to_string(settings_.divide_ratio));
  return point->second.nkt_ps * kbpd_per_ps();
}

}  // namespace paced

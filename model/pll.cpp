#include "pll.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace paced {

Pll::Pll(const Blocks& blocks, std::unique_ptr<Logic> logic, const PllOptions& options)
    : blocks_(blocks),
      logic_(std::move(logic)),
      options_(options),
      dac_(blocks.nominal),
      dac2_(blocks.has_supply2 ? blocks.supply2 : blocks.nominal),
      filter_(blocks.pole1_hz, blocks.pole2_hz),
      detector_(blocks.bpd_offset_ps, options.device_noise ? blocks.detector_noise_ps : 0, options.seed * 7 + 1),
      reference_(1 / options.reference_hz, options.seed * 7 + 2),
      dither_filter_(blocks.pole1_hz, blocks.pole2_hz) {
  if (!(options.ring_start_phase >= 0 && options.ring_start_phase < 1))
    throw std::invalid_argument("the ring's start phase must be at least 0 and under 1");
  reference_.set_jitter_ps(options.reference_jitter_ps);
  divider_.set_delay_ps(blocks.div_delay_ps);

  // device noise, held over each reference cycle
  if (options.device_noise && blocks.has_noise) {
    noise_fosc_hz_ = blocks.noise_fosc_hz;
    double white = 0, flicker = 0;
    for (size_t i = 0; i < blocks.noise.size(); i++) {
      white += blocks.noise[i].white_hz2;
      flicker += blocks.noise[i].flicker_hz3;
      if (options.separate_sources)
        sources_.emplace_back(blocks.noise[i].white_hz2, blocks.noise[i].flicker_hz3, 1 / options.reference_hz,
                              options.seed * 7 + 3 + 1000 * i);
    }
    if (!options.separate_sources) sources_.emplace_back(white, flicker, 1 / options.reference_hz, options.seed * 7 + 3);
    source_hz_.assign(sources_.size(), 0);
  }

  // reset is held through the first cycles and released by the caller
  logic_->set_reset(true);
  reset_asserted_ = true;
  divider_.set_ratio(logic_->divide_ratio());
  ring_ = std::make_unique<Ring>(blocks_, options.band >= 0 ? options.band : logic_->band());

  const double period = 1 / options.reference_hz;
  if (options.start_code >= 0) {
    // settled at the start code, with a divider edge on reference edge 0
    const uint8_t code = uint8_t(std::clamp(options.start_code, 0.0, 255.0));
    input_v_ = dac_volts(code);
    filter_.settle(input_v_);
    running_ = true;
    time_ = -period / 2;
    double slope = 0;
    const double f = ring_hz(input_v_, &slope);
    remaining_ = std::fmod((period / 2 - divider_.delay_s()) * f, double(divider_.ratio()));
    if (remaining_ <= 0) remaining_ += divider_.ratio();
  } else {
    input_v_ = dac_volts(logic_->code());
    filter_.settle(input_v_);
    time_ = -period / 2;
    running_ = options.bias_ready;
    remaining_ = divider_.ratio() * (1 - options.ring_start_phase);
  }
}

double Pll::dac_volts(uint8_t code) const {
  double v = dac_.volts(code);
  if (supply_fraction_ != 0) v += supply_fraction_ * (dac2_.volts(code) - v);
  return v - drift_codes_ * dac_.lsb_v();
}

double Pll::ring_hz(double vctrl, double* slope) const {
  double f = ring_->hz(vctrl, slope);
  if (nkt_scale_ != 1) {
    double pivot_slope = 0;
    const double pivot = ring_->hz(pivot_v_, &pivot_slope);
    f = pivot + nkt_scale_ * (f - pivot);
    *slope *= nkt_scale_;
  }
  const double scale = frequency_scale_;
  f *= scale;
  *slope *= scale;
  if (noise_fosc_hz_ > 0) f += noise_hz_ * f / noise_fosc_hz_;
  return f;
}

// The ring's phase against the reference when it starts is set by the bias's start-up, which noise and
// drift move by far more than a reference period, so the cold start runs sweep it.
void Pll::start_ring(double at) {
  running_ = true;
  time_ = std::max(time_, at);
  remaining_ = divider_.ratio() * (1 - options_.ring_start_phase);
}

// Ring phase from the filter's exact state: f(v) is taken linear about the interval's first vctrl,
// and the filter's exact area gives the phase. A divider edge inside the interval is found by Newton steps.
void Pll::advance(double until) {
  while (time_ < until) {
    if (!running_) {
      const double stop = ready_at_ >= 0 ? std::min(until, std::max(ready_at_, time_)) : until;
      filter_.hold(input_v_, stop - time_);
      time_ = stop;
      if (ready_at_ >= 0 && time_ >= ready_at_) start_ring(time_);
      continue;
    }
    const double span = until - time_;
    const double v0 = filter_.output();
    double slope = 0;
    const double f0 = ring_hz(v0, &slope);

    RcFilter ahead = filter_;
    const double area = options_.rc_filter ? ahead.hold(input_v_, span) : input_v_ * span;
    const double cycles = f0 * span + slope * (area - v0 * span);
    if (cycles < remaining_) {
      if (options_.rc_filter) filter_ = ahead;
      else filter_.settle(input_v_);
      follow_dither(span);
      remaining_ -= cycles;
      time_ = until;
      continue;
    }

    double tau = std::min(remaining_ / f0, span);
    for (int iteration = 0; iteration < 4; iteration++) {
      RcFilter trial = filter_;
      const double a = options_.rc_filter ? trial.hold(input_v_, tau) : input_v_ * tau;
      const double v = options_.rc_filter ? trial.output() : input_v_;
      const double phase = f0 * tau + slope * (a - v0 * tau);
      const double rate = f0 + slope * (v - v0);
      tau = std::clamp(tau - (phase - remaining_) / rate, 0.0, span);
    }
    if (options_.rc_filter) filter_.hold(input_v_, tau);
    else filter_.settle(input_v_);
    follow_dither(tau);
    time_ += tau;
    divider_edge(time_);
  }
}

// The modulator's share is followed as the area of its vctrl (V s), which telescopes to a bounded sum,
// and turned into ring phase with the ring's slope where it runs now. Summing slope times area each
// step instead, with a slope that moves with vctrl, adds a random walk that swamps the share over a long
// window once the ring's slope is continuous.
void Pll::follow_dither(double span) {
  if (!options_.track_dither) return;
  dither_area_vs_ += options_.rc_filter ? dither_filter_.hold(dither_input_v_, span) : dither_input_v_ * span;
}

void Pll::divider_edge(double ring_edge) {
  edges_.push_back(ring_edge + divider_.delay_s());
  if (edges_.size() > 8) edges_.pop_front();
  remaining_ = divider_.count_after_edge(cycle_);
  logic_->divider_edge();
}

void Pll::update_conditions() {
  if (supply_over_ > 0) {
    const double progress = std::clamp((time_ - supply_start_) / supply_over_, 0.0, 1.0);
    supply_fraction_ = supply_from_ + progress * (supply_to_ - supply_from_);
    ring_->set_supply_fraction(supply_fraction_);
  }
  if (drift_over_ > 0) {
    const double progress = std::clamp((time_ - drift_start_) / drift_over_, 0.0, 1.0);
    drift_codes_ = drift_from_ + progress * (drift_to_ - drift_from_);
  }
  start_scale_ = bias_on_at_ >= 0 ? blocks_.ring_start_at((time_ - bias_on_at_) * 1e6) : 1;
  frequency_scale_ = (1 + offset_) * temperature_ * start_scale_;
  if (!sources_.empty()) {
    noise_hz_ = 0;
    for (size_t i = 0; i < sources_.size(); i++) {
      source_hz_[i] = sources_[i].next();
      noise_hz_ += source_hz_[i];
    }
  }
}

void Pll::step_cycle() {
  const double period = reference_.period();
  update_conditions();

  // rising edge: the logic takes the decision retimed at the last falling edge
  const double rise = reference_.rise(cycle_);
  advance(rise);
  const double dither_at_rise = options_.track_dither ? dither_shift_s() : 0;
  logic_->set_early(early_);
  logic_->clock(true);
  logic_->set_bus(false, false, 0, 0);

  // bias start
  if (!bias_seen_ && logic_->bias_enabled() && !options_.bias_ready && options_.start_code < 0) {
    bias_seen_ = true;
    ready_at_ = rise + blocks_.bias_startup_us * 1e-6;
    bias_on_at_ = rise;
  }
  if (bias_seen_ && !logic_->bias_enabled()) {
    bias_seen_ = false;
    running_ = false;
    ready_at_ = -1;
    bias_on_at_ = -1;
  }

  // falling edge: the detector's decision for this rising edge is retimed, the DAC takes the code
  const double fall = rise + period / 2;
  advance(fall);
  double before = -INFINITY, after = INFINITY;
  for (double edge : edges_) {
    if (edge <= rise) before = edge;
    else if (std::isinf(after) && edge <= fall) after = edge;
  }
  const double input = detector_.input_s(rise, before, after, period / 2);
  early_ = detector_.decide(input);
  logic_->set_early(early_);
  if (reset_pending_) {
    logic_->set_reset(reset_next_);
    reset_asserted_ = reset_next_;
    reset_pending_ = false;
  }
  logic_->clock(false);
  input_v_ = dac_volts(logic_->code());
  if (options_.track_dither) {
    // code less word is (1 - z^-1)^2 of minus the remainder
    remainders_[2] = remainders_[1];
    remainders_[1] = remainders_[0];
    remainders_[0] = logic_->remainder_codes();
    dither_input_v_ = -(remainders_[0] - 2 * remainders_[1] + remainders_[2]) * dac_.lsb_v();
  }
  if (ring_->band() != (options_.band >= 0 ? options_.band : logic_->band()))
    ring_ = std::make_unique<Ring>(blocks_, logic_->band()), ring_->set_supply_fraction(supply_fraction_);
  if (logic_->divide_ratio() != divider_.ratio()) divider_.set_ratio(logic_->divide_ratio());

  if (on_cycle) {
    const CycleView view{cycle_,      rise,   reference_.jitter_s(), detector_.phase_error_s(), input,
                         detector_.noise_s(), early_, logic_->code(), filter_.output(),
                         noise_fosc_hz_ > 0 ? noise_hz_ : 0, dither_at_rise};
    on_cycle(view);
  }
  cycle_++;
}

double Pll::nkt_ps() const {
  double slope = 0;
  const double f = ring_hz(filter_.output(), &slope);
  return divider_.ratio() * slope * dac_.step_v(dac_.code_at(filter_.output())) / (f * f) * 1e12;
}

double Pll::dither_shift_s() const {
  double slope = 0;
  const double f = ring_hz(filter_.output(), &slope);
  return -slope * dither_area_vs_ / f;
}

void Pll::run(long cycles) {
  for (long i = 0; i < cycles; i++) step_cycle();
}

void Pll::set_reset(bool asserted) {
  reset_pending_ = true;
  reset_next_ = asserted;
}

void Pll::bus_write(int address, uint16_t value) {
  logic_->set_bus(true, true, address, value);
  step_cycle();
}

uint16_t Pll::bus_read(int address) {
  logic_->set_bus(true, false, address, 0);
  step_cycle();
  return logic_->bus_data();
}

void Pll::ramp_supply(double to_fraction, double over_s) {
  if (!blocks_.has_supply2) throw std::runtime_error("the supply ramp needs the second supply's tables");
  supply_from_ = supply_fraction_;
  supply_to_ = to_fraction;
  supply_start_ = time_;
  supply_over_ = std::max(over_s, 1e-12);
}

void Pll::set_nkt_scale(double scale) {
  nkt_scale_ = scale;
  pivot_v_ = filter_.output();
}

void Pll::set_frequency_offset(double fraction) { offset_ = fraction; }
void Pll::set_temperature_scale(double scale) { temperature_ = scale; }

void Pll::drift_lock_code(double codes, double over_s) {
  drift_from_ = drift_codes_;
  drift_to_ = drift_codes_ + codes;
  drift_start_ = time_;
  drift_over_ = std::max(over_s, 1e-12);
}

}  // namespace paced

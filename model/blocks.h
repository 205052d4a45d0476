// Block parameters of one corner, read from a blocks file
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace paced {

struct BlocksError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// DAC and ring at one supply and temperature
struct SupplyTables {
  double supply_v = 0;
  double temp_c = 0;
  double dac_zero_v = 0;
  std::vector<double> dac_bit_v;           // b0 .. b7, static, for reference only
  std::vector<double> dac_table_v;         // vctrl at codes 0 .. 255
  std::vector<double> ring_vctrl_v;        // ascending
  std::map<int, std::vector<double>> ring_mhz;  // band -> frequency on the grid
};

struct LockPoint {
  int band = 0;
  double code = 0;
  double nkt_ps = 0;
};

struct NoiseSource {
  std::string name;
  double white_hz2 = 0;    // Hz^2/Hz
  double flicker_hz3 = 0;  // S_f = flicker / f
};

struct Blocks {
  std::string path;
  std::string corner, source, run;
  double vdd_v = 0, temp_c = 0;

  SupplyTables nominal;
  bool has_supply2 = false;
  SupplyTables supply2;

  // the tuning path 40 K warmer and cooler than the corner, in the band of N = drift_n, on the sides
  // inside the specification's range; no ring tables on a side that was not simulated
  bool has_drift = false;
  int drift_n = 0;
  bool has_warm = false, has_cool = false;
  SupplyTables warm, cool;

  double dac_full_v = 0;
  double pole1_hz = 0, pole2_hz = 0;
  int check_band = -1;
  double check_error_pct = 0;

  std::map<int, LockPoint> lock;  // by N
  double bpd_offset_ps = 0;
  double div_delay_ps = 0;
  double bias_startup_us = 0;
  bool has_bias_startup = false;

  // the ring's frequency over its settled one against time after bias_en, from the tuning path's
  // start-up at band 16 and code 128; the last entry is the settled point at 1
  bool has_ring_start = false;
  std::vector<double> ring_start_us, ring_start_ratio;
  double ring_start_at(double us) const;  // linear between entries, held beyond them

  bool has_noise = false;
  double noise_fosc_hz = 0;
  std::vector<NoiseSource> noise;
  double detector_noise_ps = 0;

  // every key that the rows need beyond what the step command needs
  void require_rows() const;
  void require_noise() const;
};

// Fails with BlocksError on an unreadable file, an unparsed line, a missing key or a table of the wrong length.
Blocks read_blocks(const std::string& path);

}  // namespace paced

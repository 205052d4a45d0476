#include "blocks.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <tuple>

namespace paced {

namespace {

struct Entry {
  std::string text;                 // value as written
  std::vector<std::string> fields;  // value split on blanks
  int line = 0;
  bool used = false;
};

class KeyFile {
 public:
  KeyFile(const std::string& path) : path_(path) {
    std::ifstream file(path);
    if (!file) throw BlocksError("blocks file " + path + ": cannot read it");
    const std::regex pattern(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$)");
    std::string raw;
    int number = 0;
    while (std::getline(file, raw)) {
      number++;
      const std::string line = raw.substr(0, raw.find('#'));
      if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
      std::smatch match;
      if (!std::regex_match(line, match, pattern) || match[2].str().empty())
        throw BlocksError(where(number) + "cannot parse \"" + raw + "\"");
      const std::string key = match[1];
      if (entries_.count(key)) throw BlocksError(where(number) + key + " is given twice");
      Entry entry;
      entry.text = match[2];
      entry.line = number;
      std::istringstream words(entry.text);
      for (std::string word; words >> word;) entry.fields.push_back(word);
      entries_[key] = entry;
    }
  }

  bool has(const std::string& key) const { return entries_.count(key) != 0; }

  std::string text(const std::string& key) {
    return find(key).text;
  }

  std::vector<double> numbers(const std::string& key, size_t length = 0) {
    Entry& entry = find(key);
    std::vector<double> values;
    for (const std::string& field : entry.fields) values.push_back(number(field, key, entry.line));
    if (length && values.size() != length)
      throw BlocksError(where(entry.line) + key + " has " + std::to_string(values.size()) + " values, needs " +
                        std::to_string(length));
    return values;
  }

  double value(const std::string& key) { return numbers(key, 1)[0]; }

  int integer(const std::string& key) {
    const double x = value(key);
    if (x != double(long(x))) throw BlocksError(where(find(key).line) + key + " must be an integer");
    return int(x);
  }

  // keys that match a prefix followed by a suffix of word characters
  std::vector<std::string> with_prefix(const std::string& prefix) const {
    std::vector<std::string> keys;
    for (const auto& [key, entry] : entries_)
      if (key.compare(0, prefix.size(), prefix) == 0 && key.size() > prefix.size()) keys.push_back(key);
    return keys;
  }

  std::string where(int line) const { return "blocks file " + path_ + ", line " + std::to_string(line) + ": "; }

 private:
  Entry& find(const std::string& key) {
    auto found = entries_.find(key);
    if (found == entries_.end()) throw BlocksError("blocks file " + path_ + ": no key " + key);
    found->second.used = true;
    return found->second;
  }

  double number(const std::string& field, const std::string& key, int line) const {
    char* end = nullptr;
    errno = 0;
    const double x = std::strtod(field.c_str(), &end);
    if (end == field.c_str() || *end != '\0' || errno != 0 || !std::isfinite(x))
      throw BlocksError(where(line) + key + ": \"" + field + "\" is not a number");
    return x;
  }

  std::string path_;
  std::map<std::string, Entry> entries_;
};

int band_of(const std::string& key, const std::string& prefix) {
  const std::string suffix = key.substr(prefix.size());
  if (suffix.empty() || suffix.size() > 2 || suffix.find_first_not_of("0123456789") != std::string::npos)
    throw BlocksError("blocks file: " + key + " does not end in a band number");
  const int band = std::stoi(suffix);
  if (band > 31) throw BlocksError("blocks file: " + key + " names band " + suffix + ", above 31");
  return band;
}

SupplyTables read_tables(KeyFile& file, const std::string& suffix, const std::string& band_prefix) {
  SupplyTables tables;
  tables.dac_zero_v = file.value("dac_zero_v" + suffix);
  tables.dac_bit_v = file.numbers("dac_bit_v" + suffix, 8);
  if (file.has("dac_table_v" + suffix)) {
    tables.dac_table_v = file.numbers("dac_table_v" + suffix, 256);
    for (size_t code = 1; code < tables.dac_table_v.size(); code++)
      if (!(tables.dac_table_v[code] > tables.dac_table_v[code - 1]))
        throw BlocksError("blocks file: dac_table_v" + suffix + " does not rise at code " + std::to_string(code));
  }
  tables.ring_vctrl_v = file.numbers("ring_vctrl_v" + suffix);
  if (tables.ring_vctrl_v.size() < 2)
    throw BlocksError("blocks file: ring_vctrl_v" + suffix + " needs at least two points");
  for (size_t i = 1; i < tables.ring_vctrl_v.size(); i++)
    if (!(tables.ring_vctrl_v[i] > tables.ring_vctrl_v[i - 1]))
      throw BlocksError("blocks file: ring_vctrl_v" + suffix + " is not ascending");
  for (const std::string& key : file.with_prefix(band_prefix)) {
    const int band = band_of(key, band_prefix);
    tables.ring_mhz[band] = file.numbers(key, tables.ring_vctrl_v.size());
    for (double f : tables.ring_mhz[band])
      if (!(f > 0)) throw BlocksError("blocks file: " + key + " holds a frequency that is not positive");
  }
  if (tables.ring_mhz.empty()) throw BlocksError("blocks file: no " + band_prefix + "<b> line");
  return tables;
}

}  // namespace

Blocks read_blocks(const std::string& path) {
  KeyFile file(path);
  Blocks blocks;
  blocks.path = path;
  blocks.corner = file.has("corner") ? file.text("corner") : "";
  blocks.source = file.has("source") ? file.text("source") : "";
  blocks.run = file.has("run") ? file.text("run") : "";
  if (file.has("vdd_v")) blocks.vdd_v = file.value("vdd_v");
  if (file.has("temp_c")) blocks.temp_c = file.value("temp_c");

  blocks.nominal = read_tables(file, "", "ring_mhz_band_");
  blocks.nominal.supply_v = blocks.vdd_v;
  blocks.nominal.temp_c = blocks.temp_c;
  if (file.has("dac_full_v")) blocks.dac_full_v = file.value("dac_full_v");
  blocks.pole1_hz = file.value("lpf_pole1_mhz") * 1e6;
  blocks.pole2_hz = file.value("lpf_pole2_mhz") * 1e6;
  if (!(blocks.pole1_hz > 0) || !(blocks.pole2_hz > 0) || blocks.pole1_hz == blocks.pole2_hz)
    throw BlocksError("blocks file " + path + ": the filter poles must be positive and differ");
  blocks.bpd_offset_ps = file.value("bpd_offset_ps");
  blocks.div_delay_ps = file.value("div_delay_ps");
  if (file.has("ring_check_band")) {
    blocks.check_band = file.integer("ring_check_band");
    blocks.check_error_pct = file.value("ring_check_error_pct");
  }

  if (file.has("supply2_v")) {
    blocks.has_supply2 = true;
    blocks.supply2 = read_tables(file, "_s2", "ring_mhz_s2_band_");
    blocks.supply2.supply_v = file.value("supply2_v");
    blocks.supply2.temp_c = blocks.temp_c;
  }
  if (file.has("drift_n")) {
    blocks.has_drift = true;
    blocks.drift_n = file.integer("drift_n");
    if (blocks.drift_n < 12 || blocks.drift_n > 20) throw BlocksError("blocks file " + path + ": drift_n must be 12 to 20");
    // A side outside the specification's range has no keys. A side that ngspice could not run has its
    // temperature alone, and no tables.
    for (auto [name, tables, present] : {std::tuple{"warm", &blocks.warm, &blocks.has_warm},
                                         std::tuple{"cool", &blocks.cool, &blocks.has_cool}}) {
      const std::string suffix = name;
      if (!file.has(suffix + "_temp_c")) {
        if (file.has("ring_vctrl_v_" + suffix) || file.has("dac_table_v_" + suffix))
          throw BlocksError("blocks file " + path + ": " + suffix + " tables without " + suffix + "_temp_c");
        continue;
      }
      *present = true;
      if (file.has("ring_vctrl_v_" + suffix)) *tables = read_tables(file, "_" + suffix, "ring_mhz_" + suffix + "_band_");
      tables->supply_v = blocks.vdd_v;
      tables->temp_c = file.value(suffix + "_temp_c");
    }
    if (!blocks.has_warm && !blocks.has_cool)
      throw BlocksError("blocks file " + path + ": drift_n is given without a warm or cool side");
  }
  for (int n : {12, 16, 20}) {
    const std::string suffix = "_n" + std::to_string(n);
    if (!file.has("lock_band" + suffix) && !file.has("lock_code" + suffix) && !file.has("nkt_ps" + suffix)) continue;
    LockPoint point;
    point.band = file.integer("lock_band" + suffix);
    point.code = file.value("lock_code" + suffix);
    point.nkt_ps = file.value("nkt_ps" + suffix);
    blocks.lock[n] = point;
  }
  if (file.has("bias_startup_us")) {
    blocks.has_bias_startup = true;
    blocks.bias_startup_us = file.value("bias_startup_us");
  }

  if (file.has("ring_start_us") || file.has("ring_start_ratio")) {
    blocks.has_ring_start = true;
    blocks.ring_start_us = file.numbers("ring_start_us");
    blocks.ring_start_ratio = file.numbers("ring_start_ratio", blocks.ring_start_us.size());
    const auto& times = blocks.ring_start_us;
    const auto& ratios = blocks.ring_start_ratio;
    if (times.size() < 2) throw BlocksError("blocks file " + path + ": ring_start_us needs at least two times");
    for (size_t i = 0; i < times.size(); i++) {
      if (times[i] < 0 || (i > 0 && !(times[i] > times[i - 1])))
        throw BlocksError("blocks file " + path + ": ring_start_us must rise from 0 or later");
      if (ratios[i] < 0) throw BlocksError("blocks file " + path + ": ring_start_ratio holds a negative ratio");
    }
    if (std::fabs(ratios.back() - 1) > 1e-6)
      throw BlocksError("blocks file " + path + ": ring_start_ratio must end on the settled ring, at 1");
  }

  if (file.has("noise_sources")) {
    blocks.has_noise = true;
    blocks.noise_fosc_hz = file.value("noise_fosc_mhz") * 1e6;
    std::istringstream names(file.text("noise_sources"));
    for (std::string name; names >> name;) {
      NoiseSource source;
      source.name = name;
      source.white_hz2 = file.value("noise_white_hz2_" + name);
      source.flicker_hz3 = file.value("noise_flicker_hz3_" + name);
      if (source.white_hz2 < 0 || source.flicker_hz3 < 0)
        throw BlocksError("blocks file " + path + ": negative noise for " + name);
      blocks.noise.push_back(source);
    }
    if (blocks.noise.empty()) throw BlocksError("blocks file " + path + ": noise_sources names no source");
    blocks.detector_noise_ps = file.value("detector_noise_ps");
  }
  return blocks;
}

void Blocks::require_rows() const {
  std::vector<std::string> missing;
  if (corner.empty()) missing.push_back("corner");
  if (!(vdd_v > 0)) missing.push_back("vdd_v");
  if (!has_supply2) missing.push_back("supply2_v and its tables");
  for (int n : {12, 16, 20})
    if (!lock.count(n)) missing.push_back("lock_band_n" + std::to_string(n) + ", lock_code_n" + std::to_string(n) +
                                          ", nkt_ps_n" + std::to_string(n));
  if (!has_bias_startup) missing.push_back("bias_startup_us");
  if (!has_ring_start) missing.push_back("ring_start_us and ring_start_ratio");
  if (nominal.dac_table_v.empty()) missing.push_back("dac_table_v");
  if (has_supply2 && supply2.dac_table_v.empty()) missing.push_back("dac_table_v_s2");
  for (const auto& [name, tables] : {std::pair{"warm", &warm}, std::pair{"cool", &cool}})
    if (has_drift && !tables->ring_mhz.empty() && tables->dac_table_v.empty())
      missing.push_back(std::string("dac_table_v_") + name);
  if (missing.empty()) return;
  std::string text = "blocks file " + path + ": the rows need";
  for (size_t i = 0; i < missing.size(); i++) text += (i ? ", " : " ") + missing[i];
  throw BlocksError(text);
}

double Blocks::ring_start_at(double us) const {
  if (!has_ring_start) return 1;
  if (us <= ring_start_us.front()) return ring_start_ratio.front();
  if (us >= ring_start_us.back()) return ring_start_ratio.back();
  const size_t upper = std::upper_bound(ring_start_us.begin(), ring_start_us.end(), us) - ring_start_us.begin();
  const size_t lower = upper - 1;
  const double weight = (us - ring_start_us[lower]) / (ring_start_us[upper] - ring_start_us[lower]);
  return ring_start_ratio[lower] + weight * (ring_start_ratio[upper] - ring_start_ratio[lower]);
}

void Blocks::require_noise() const {
  if (!has_noise)
    throw BlocksError("blocks file " + path + ": the jitter row needs noise_sources, noise_fosc_mhz, the noise pairs "
                      "and detector_noise_ps");
}

}  // namespace paced

#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace rinft {

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// KEY = VALUE FILES
// Both the parameter file and the replay start are read this way: one key a line,
// `#` starts a comment, every key is required and each appears once.
class KeyFile {
public:
    explicit KeyFile(const std::string& path);

    const std::string& path() const { return path_; }
    std::string text(const std::string& key);
    std::vector<double> numbers(const std::string& key, size_t count);
    double number(const std::string& key);
    int integer(const std::string& key, int low, int high);
    bool has(const std::string& key) const { return entries_.count(key) != 0; }
    std::vector<std::string> keys() const;

    // Every key not asked for yet is an error.
    void finish() const;

    std::string where(const std::string& key) const;

private:
    struct Entry {
        int line;
        std::vector<std::string> words;
        bool used = false;
    };
    const Entry& entry(const std::string& key);

    std::string path_;
    std::map<std::string, Entry> entries_;
};

double parse_number(const std::string& word, const std::string& context);

// PARAMETERS
constexpr int bands = 8;
constexpr int medium_mid = 64;
constexpr int fine_mid = 32;

struct TemperaturePoint {
    double celsius;
    std::array<double, bands> period_ps;   // at medium 64, fine 32
    double medium_step_ps;
    double fine_step_ps;
    double dcdl_offset_ps;                 // interval the comparator matches at DCDL code 0
    double dcdl_coarse_ps;
    double dcdl_fine_ps;
};

struct Params {
    std::string corner;
    double reference_ps;
    std::vector<TemperaturePoint> points;   // ascending in temperature
    double medium_settle_ns;
    double fine_settle_ns;
    double comparator_offset_ps;
    double injection_extra_ps;
    double ring_jitter_fs_per_cycle;
    double ring_flicker_corner_hz;
    double reference_floor_dbc;

    // Linear in temperature between the points, and along the end segments beyond them
    TemperaturePoint at(double celsius) const;
};

Params read_params(const std::string& path);

}

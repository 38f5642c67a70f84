#include "params.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace rinft {

double parse_number(const std::string& word, const std::string& context)
{
    const char* begin = word.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (word.empty() || end != begin + word.size() || errno == ERANGE || !std::isfinite(value))
        throw InputError(context + ": not a number: '" + word + "'");
    return value;
}

// KEY = VALUE FILES

KeyFile::KeyFile(const std::string& path) : path_(path)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open file");

    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        line = line.substr(0, line.find('#'));
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;

        size_t equals = line.find('=');
        std::istringstream left(line.substr(0, equals));
        std::string key, extra;
        left >> key;
        if (equals == std::string::npos || key.empty() || (left >> extra))
            throw InputError(path + ":" + std::to_string(number) + ": expected 'key = value', got '" + line + "'");

        Entry entry{number, {}};
        std::istringstream right(line.substr(equals + 1));
        for (std::string word; right >> word;)
            entry.words.push_back(word);
        if (entry.words.empty())
            throw InputError(path + ":" + std::to_string(number) + ": key '" + key + "' has no value");

        if (!entries_.emplace(key, entry).second)
            throw InputError(path + ":" + std::to_string(number) + ": key '" + key + "' given twice");
    }
}

std::vector<std::string> KeyFile::keys() const
{
    std::vector<std::string> names;
    for (const auto& [key, entry] : entries_)
        names.push_back(key);
    return names;
}

std::string KeyFile::where(const std::string& key) const
{
    auto found = entries_.find(key);
    if (found == entries_.end())
        return path_ + ": key '" + key + "'";
    return path_ + ":" + std::to_string(found->second.line) + ": key '" + key + "'";
}

const KeyFile::Entry& KeyFile::entry(const std::string& key)
{
    auto found = entries_.find(key);
    if (found == entries_.end())
        throw InputError(path_ + ": missing key '" + key + "'");
    found->second.used = true;
    return found->second;
}

std::string KeyFile::text(const std::string& key)
{
    const Entry& found = entry(key);
    if (found.words.size() != 1)
        throw InputError(where(key) + ": expected one value, got " + std::to_string(found.words.size()));
    return found.words.front();
}

std::vector<double> KeyFile::numbers(const std::string& key, size_t count)
{
    const Entry& found = entry(key);
    if (count != 0 && found.words.size() != count)
        throw InputError(where(key) + ": expected " + std::to_string(count) + " values, got "
                         + std::to_string(found.words.size()));
    std::vector<double> values;
    for (const std::string& word : found.words)
        values.push_back(parse_number(word, where(key)));
    return values;
}

double KeyFile::number(const std::string& key)
{
    return numbers(key, 1).front();
}

int KeyFile::integer(const std::string& key, int low, int high)
{
    double value = number(key);
    if (value != std::floor(value) || value < low || value > high)
        throw InputError(where(key) + ": expected a whole number from " + std::to_string(low) + " to "
                         + std::to_string(high) + ", got " + text(key));
    return static_cast<int>(value);
}

void KeyFile::finish() const
{
    for (const auto& [key, entry] : entries_)
        if (!entry.used)
            throw InputError(path_ + ":" + std::to_string(entry.line) + ": unknown key '" + key + "'");
}

// PARAMETERS

namespace {

double positive(KeyFile& file, const std::string& key)
{
    double value = file.number(key);
    if (value <= 0.0)
        throw InputError(file.where(key) + ": must be positive");
    return value;
}

double not_negative(KeyFile& file, const std::string& key)
{
    double value = file.number(key);
    if (value < 0.0)
        throw InputError(file.where(key) + ": must not be negative");
    return value;
}

// Temperature keys carry the point as written in temps_c (period_ps.-40).
std::string temperature_key(const std::string& name, const std::string& written)
{
    return name + "." + written;
}

}

Params read_params(const std::string& path)
{
    KeyFile file(path);
    Params params;

    params.corner = file.text("corner");
    params.reference_ps = positive(file, "reference_ps");

    // TEMPERATURE POINTS
    std::vector<double> temps = file.numbers("temps_c", 0);
    if (temps.size() < 2)
        throw InputError(file.where("temps_c") + ": needs at least two temperatures");
    if (!std::is_sorted(temps.begin(), temps.end()) || std::adjacent_find(temps.begin(), temps.end()) != temps.end())
        throw InputError(file.where("temps_c") + ": temperatures must rise");

    // The suffix of each temperature key must match a temps_c entry by value, so
    // "period_ps.27" and "period_ps.27.0" both name 27 C.
    std::map<double, std::string> written;
    for (const std::string& key : file.keys()) {
        size_t dot = key.find('.');
        if (dot == std::string::npos)
            continue;
        std::string name = key.substr(0, dot);
        if (name != "period_ps" && name != "medium_step_ps" && name != "fine_step_ps" && name != "dcdl_offset_ps"
            && name != "dcdl_coarse_ps" && name != "dcdl_fine_ps")
            continue;
        std::string suffix = key.substr(dot + 1);
        char* end = nullptr;
        double celsius = std::strtod(suffix.c_str(), &end);
        if (suffix.empty() || end != suffix.c_str() + suffix.size())
            continue;
        if (std::find(temps.begin(), temps.end(), celsius) != temps.end())
            written.emplace(celsius, suffix);
    }

    for (double celsius : temps) {
        std::ostringstream plain;
        plain << celsius;
        std::string suffix = written.count(celsius) ? written[celsius] : plain.str();

        TemperaturePoint point;
        point.celsius = celsius;
        std::string key = temperature_key("period_ps", suffix);
        std::vector<double> periods = file.numbers(key, bands);
        for (int band = 0; band < bands; ++band) {
            if (periods[band] <= 0.0)
                throw InputError(file.where(key) + ": periods must be positive");
            point.period_ps[band] = periods[band];
        }
        point.medium_step_ps = positive(file, temperature_key("medium_step_ps", suffix));
        point.fine_step_ps = positive(file, temperature_key("fine_step_ps", suffix));
        point.dcdl_offset_ps = file.number(temperature_key("dcdl_offset_ps", suffix));
        point.dcdl_coarse_ps = positive(file, temperature_key("dcdl_coarse_ps", suffix));
        point.dcdl_fine_ps = positive(file, temperature_key("dcdl_fine_ps", suffix));

        // The shortest period of every band, at codes 0 and 0
        for (int band = 0; band < bands; ++band)
            if (point.period_ps[band] - medium_mid * point.medium_step_ps - fine_mid * point.fine_step_ps <= 0.0)
                throw InputError(file.where(key) + ": band " + std::to_string(band)
                                 + " has no positive period at medium 0, fine 0");
        params.points.push_back(point);
    }

    // TUNING AND COMPARATOR
    params.medium_settle_ns = not_negative(file, "medium_settle_ns");
    params.fine_settle_ns = not_negative(file, "fine_settle_ns");
    params.comparator_offset_ps = file.number("comparator_offset_ps");
    params.injection_extra_ps = file.number("injection_extra_ps");

    // NOISE
    params.ring_jitter_fs_per_cycle = not_negative(file, "ring_jitter_fs_per_cycle");
    params.ring_flicker_corner_hz = not_negative(file, "ring_flicker_corner_hz");
    params.reference_floor_dbc = file.number("reference_floor_dbc");
    if (params.reference_floor_dbc >= 0.0)
        throw InputError(file.where("reference_floor_dbc") + ": a floor in dBc/Hz must be negative");

    file.finish();
    return params;
}

TemperaturePoint Params::at(double celsius) const
{
    size_t upper = 1;
    while (upper + 1 < points.size() && celsius > points[upper].celsius)
        ++upper;
    const TemperaturePoint& low = points[upper - 1];
    const TemperaturePoint& high = points[upper];
    double weight = (celsius - low.celsius) / (high.celsius - low.celsius);
    auto blend = [weight](double a, double b) { return a + weight * (b - a); };

    TemperaturePoint point;
    point.celsius = celsius;
    for (int band = 0; band < bands; ++band)
        point.period_ps[band] = blend(low.period_ps[band], high.period_ps[band]);
    point.medium_step_ps = blend(low.medium_step_ps, high.medium_step_ps);
    point.fine_step_ps = blend(low.fine_step_ps, high.fine_step_ps);
    point.dcdl_offset_ps = blend(low.dcdl_offset_ps, high.dcdl_offset_ps);
    point.dcdl_coarse_ps = blend(low.dcdl_coarse_ps, high.dcdl_coarse_ps);
    point.dcdl_fine_ps = blend(low.dcdl_fine_ps, high.dcdl_fine_ps);
    return point;
}

}

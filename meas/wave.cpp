#include "wave.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

std::string where(const std::string& source, int line)
{
    return source + ":" + std::to_string(line) + ": ";
}

double parse_number(const std::string& field, const std::string& source, int line)
{
    const char* begin = field.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    // ngspice writes denormal values such as 1.6e-308; strtod flags them as underflow.
    bool underflow = errno == ERANGE && std::fabs(value) < 1e-300;
    if (end == begin || *end != '\0' || (errno == ERANGE && !underflow) || !std::isfinite(value))
        throw InputError(where(source, line) + "not a number: '" + field + "'");
    return value;
}

}

// READER

Wave parse_wave(std::istream& in, const std::string& source)
{
    Wave wave;
    wave.source = source;

    std::string line;
    int number = 0;
    bool have_header = false;
    while (std::getline(in, line)) {
        ++number;
        auto fields = split(line);
        if (fields.empty())
            continue;

        if (!have_header) {
            if (fields.front() != "time")
                throw InputError(where(source, number) + "first column is '" + fields.front()
                                 + "', expected 'time' (write with wr_vecnames)");
            for (std::size_t i = 1; i < fields.size(); ++i) {
                if (fields[i] == "time")
                    throw InputError(where(source, number)
                                     + "more than one time column (write with wr_singlescale)");
                wave.names.push_back(fields[i]);
            }
            wave.columns.resize(wave.names.size());
            have_header = true;
            continue;
        }

        if (fields.size() != wave.names.size() + 1)
            throw InputError(where(source, number) + "expected " + std::to_string(wave.names.size() + 1)
                             + " fields, found " + std::to_string(fields.size()));

        double t = parse_number(fields[0], source, number);
        if (!wave.time.empty() && t < wave.time.back())
            throw InputError(where(source, number) + "time goes backwards");
        wave.time.push_back(t);
        for (std::size_t i = 1; i < fields.size(); ++i)
            wave.columns[i - 1].push_back(parse_number(fields[i], source, number));
    }

    if (!have_header)
        throw InputError(source + ": empty file");
    if (wave.time.size() < 2)
        throw InputError(source + ": fewer than two data rows");
    return wave;
}

Wave read_wave(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open file");
    return parse_wave(file, path);
}

// SIGNALS

const std::vector<double>& Wave::column(const std::string& name) const
{
    for (const std::string& candidate : {name, "v(" + name + ")"}) {
        auto found = std::find(names.begin(), names.end(), candidate);
        if (found != names.end())
            return columns[found - names.begin()];
    }
    throw InputError(source + ": no column '" + name + "'");
}

double Wave::value_at(const std::vector<double>& signal, double t) const
{
    if (t <= time.front())
        return signal.front();
    if (t >= time.back())
        return signal.back();
    std::size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    double span = time[i] - time[i - 1];
    if (span <= 0)
        return signal[i];
    return signal[i - 1] + (signal[i] - signal[i - 1]) * (t - time[i - 1]) / span;
}

std::vector<Crossing> Wave::crossings(const std::vector<double>& signal, double threshold) const
{
    std::vector<Crossing> edges;
    bool high = signal.front() > threshold;
    for (std::size_t i = 1; i < time.size(); ++i) {
        bool now = signal[i] > threshold;
        if (now == high)
            continue;
        double fraction = (threshold - signal[i - 1]) / (signal[i] - signal[i - 1]);
        edges.push_back({time[i - 1] + fraction * (time[i] - time[i - 1]), now});
        high = now;
    }
    return edges;
}

// EDGE LISTS

std::vector<double> rising_times(const std::vector<Crossing>& edges)
{
    std::vector<double> times;
    for (const Crossing& edge : edges)
        if (edge.rising)
            times.push_back(edge.time);
    return times;
}

std::vector<double> change_times(const std::vector<Crossing>& edges)
{
    std::vector<double> times;
    for (const Crossing& edge : edges)
        times.push_back(edge.time);
    return times;
}

std::vector<Pulse> high_pulses(const std::vector<Crossing>& edges)
{
    std::vector<Pulse> pulses;
    for (std::size_t i = 0; i + 1 < edges.size(); ++i)
        if (edges[i].rising)
            pulses.push_back({edges[i].time, edges[i + 1].time});
    return pulses;
}

std::size_t nearest_index(const std::vector<double>& sorted, double t)
{
    std::size_t upper = std::lower_bound(sorted.begin(), sorted.end(), t) - sorted.begin();
    if (upper == 0)
        return 0;
    if (upper == sorted.size())
        return upper - 1;
    return t - sorted[upper - 1] <= sorted[upper] - t ? upper - 1 : upper;
}

#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Crossing {
    double time;
    bool rising;
};

struct Pulse {
    double start;
    double end;
};

class Wave {
public:
    std::string source;
    std::vector<std::string> names;            // data columns, time excluded
    std::vector<double> time;
    std::vector<std::vector<double>> columns;

    // Finds "name" or, failing that, "v(name)" as ngspice names a node vector.
    const std::vector<double>& column(const std::string& name) const;
    double value_at(const std::vector<double>& signal, double t) const;
    std::vector<Crossing> crossings(const std::vector<double>& signal, double threshold) const;
};

Wave parse_wave(std::istream& in, const std::string& source);
Wave read_wave(const std::string& path);

// EDGE LISTS
std::vector<double> rising_times(const std::vector<Crossing>& edges);
std::vector<double> change_times(const std::vector<Crossing>& edges);
std::vector<Pulse> high_pulses(const std::vector<Crossing>& edges);
std::size_t nearest_index(const std::vector<double>& sorted, double t);

#include "meas.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace {

std::string where(const std::string& source, int line)
{
    return source + ":" + std::to_string(line) + ": ";
}

double field_number(const std::string& field, const std::string& source, int line)
{
    if (field == "nan")
        return NAN;
    char* end = nullptr;
    double value = std::strtod(field.c_str(), &end);
    if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
        throw InputError(where(source, line) + "not a number: '" + field + "'");
    return value;
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

// Index of the first cycle whose fine code moved by one unit against a move of one unit before it.
std::optional<std::size_t> dither_index(const std::vector<CodeCycle>& cycles)
{
    int last_change = 0;
    for (std::size_t i = 1; i < cycles.size(); ++i) {
        int change = cycles[i].fine - cycles[i - 1].fine;
        if (change == 0)
            continue;
        if ((change == 1 || change == -1) && last_change == -change)
            return i;
        last_change = change;
    }
    return std::nullopt;
}

}

std::vector<CodeCycle> parse_transistor_listing(std::istream& in, const std::string& source, double start_ns)
{
    std::vector<CodeCycle> cycles;
    std::string line;
    int number = 0;
    std::map<std::string, std::size_t> column;
    while (std::getline(in, line)) {
        ++number;
        auto fields = split(line);
        if (fields.empty())
            continue;
        if (column.empty()) {
            if (fields.front() != "#")
                throw InputError(where(source, number) + "no header line");
            for (std::size_t i = 1; i < fields.size(); ++i)
                column[fields[i]] = i - 1;
            for (const char* name : {"time_ns", "t1t0_ps", "medium", "fine"})
                if (!column.count(name))
                    throw InputError(source + ": no column '" + name + "'");
            continue;
        }
        if (fields.size() != column.size())
            throw InputError(where(source, number) + "expected " + std::to_string(column.size()) + " fields, found "
                             + std::to_string(fields.size()));
        CodeCycle cycle;
        cycle.time_ns = field_number(fields[column["time_ns"]], source, number) - start_ns;
        cycle.t1t0_ps = field_number(fields[column["t1t0_ps"]], source, number);
        cycle.medium = static_cast<int>(std::lround(field_number(fields[column["medium"]], source, number)));
        cycle.fine = static_cast<int>(std::lround(field_number(fields[column["fine"]], source, number)));
        if (cycle.time_ns >= 0)
            cycles.push_back(cycle);
    }
    if (column.empty())
        throw InputError(source + ": empty file");
    return cycles;
}

std::vector<CodeCycle> parse_model_replay(std::istream& in, const std::string& source)
{
    std::vector<CodeCycle> cycles;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto fields = split(line);
        if (fields.empty() || fields[0].rfind("t1t0.", 0) != 0)
            continue;
        if (fields.size() != 7 || fields[1] != "=")
            throw InputError(where(source, number) + "expected 't1t0.K = TIME_NS T1T0_PS COMPARED MEDIUM FINE'");
        if (fields[0] != "t1t0." + std::to_string(cycles.size()))
            throw InputError(where(source, number) + "cycle '" + fields[0] + "' out of order");
        CodeCycle cycle;
        cycle.time_ns = field_number(fields[2], source, number);
        cycle.t1t0_ps = field_number(fields[3], source, number);
        cycle.medium = static_cast<int>(std::lround(field_number(fields[5], source, number)));
        cycle.fine = static_cast<int>(std::lround(field_number(fields[6], source, number)));
        cycles.push_back(cycle);
    }
    if (cycles.empty())
        throw InputError(source + ": no t1t0 lines");
    return cycles;
}

// The figure is the error in the time from the start write to the first reversal at single
// fine steps, relative to the transistors' time. The rms difference of T1 - T0 over that time,
// cycle by cycle at the nearest model cycle, is printed beside it.
Report agree_command(const std::vector<CodeCycle>& transistor, const std::vector<CodeCycle>& model)
{
    Report report;
    std::optional<std::size_t> transistor_end = dither_index(transistor);
    std::optional<std::size_t> model_end = dither_index(model);
    if (!transistor_end)
        report.missing("model_error_pct", "the transistor run never reverses at single fine steps");
    if (!model_end)
        report.missing("model_error_pct", "the model never reverses at single fine steps");
    if (!transistor_end || !model_end)
        return report;

    double transistor_ns = transistor[*transistor_end].time_ns;
    double model_ns = model[*model_end].time_ns;
    if (!(transistor_ns > 0)) {
        report.missing("model_error_pct", "the transistor run dithers before the start write");
        return report;
    }
    report.add("model_error_pct", 100 * std::fabs(model_ns - transistor_ns) / transistor_ns, 2);
    report.add("transistor_dither_ns", transistor_ns, 1);
    report.add("model_dither_ns", model_ns, 1);

    double sum = 0;
    int matched = 0;
    for (std::size_t i = 0; i <= *transistor_end; ++i) {
        const CodeCycle& cycle = transistor[i];
        if (std::isnan(cycle.t1t0_ps))
            continue;
        const CodeCycle* nearest = nullptr;
        for (const CodeCycle& other : model)
            if (!nearest || std::fabs(other.time_ns - cycle.time_ns) < std::fabs(nearest->time_ns - cycle.time_ns))
                nearest = &other;
        if (std::isnan(nearest->t1t0_ps) || std::fabs(nearest->time_ns - cycle.time_ns) > 2.5)
            continue;
        sum += (cycle.t1t0_ps - nearest->t1t0_ps) * (cycle.t1t0_ps - nearest->t1t0_ps);
        ++matched;
    }
    if (matched == 0)
        report.missing("model_rms_diff_ps", "no transistor cycle has a model cycle within 2.5 ns");
    else
        report.add("model_rms_diff_ps", std::sqrt(sum / matched), 3);
    return report;
}

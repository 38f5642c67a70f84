#include "meas.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>

namespace {

const char* usage =
    "usage: rinft_meas period --wave FILE --signal NAME [--from T] [--to T] [--vth V]\n"
    "       rinft_meas loop --wave FILE --n N --window K [--vth V] [--from T] [--gate COLUMN]\n"
    "       rinft_meas t1t0 --wave FILE --n N [--vth V] [--from T] [--columns NAME,NAME]\n"
    "       rinft_meas agree --transistor LISTING --model REPLAY --start T\n"
    "With --gate, every compared cycle after COLUMN first rises is judged, at least K of them.\n"
    "Times are in seconds and may end in f, p, n or u (200n).\n";

struct UsageError : InputError {
    using InputError::InputError;
};

class Options {
public:
    Options(const std::vector<std::string>& arguments, const std::set<std::string>& allowed)
    {
        for (std::size_t i = 1; i < arguments.size(); i += 2) {
            const std::string& key = arguments[i];
            if (key.rfind("--", 0) != 0 || !allowed.count(key.substr(2)))
                throw UsageError("unknown option '" + key + "'");
            if (i + 1 == arguments.size())
                throw UsageError("option '" + key + "' needs a value");
            values[key.substr(2)] = arguments[i + 1];
        }
    }

    bool has(const std::string& name) const { return values.count(name) > 0; }

    std::string text(const std::string& name) const
    {
        if (!has(name))
            throw UsageError("option --" + name + " is required");
        return values.at(name);
    }

    double number(const std::string& name, double fallback) const
    {
        if (!has(name))
            return fallback;
        static const std::map<char, double> scale = {{'f', 1e-15}, {'p', 1e-12}, {'n', 1e-9}, {'u', 1e-6}};
        const std::string& field = values.at(name);
        char* end = nullptr;
        double value = std::strtod(field.c_str(), &end);
        double factor = 1;
        if (end != field.c_str() && scale.count(*end))
            factor = scale.at(*end++);
        if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
            throw UsageError("--" + name + " is not a number: '" + field + "'");
        return value * factor;
    }

    int integer(const std::string& name, int smallest) const
    {
        const std::string field = text(name);
        char* end = nullptr;
        long value = std::strtol(field.c_str(), &end, 10);
        if (end == field.c_str() || *end != '\0' || value < smallest || value > 100000)
            throw UsageError("--" + name + " must be a whole number of at least " + std::to_string(smallest)
                             + ": '" + field + "'");
        return static_cast<int>(value);
    }

private:
    std::map<std::string, std::string> values;
};

// Fixed point, because a figure such as 2e-11 ps reads as one with a missing unit prefix.
std::string number(double value, int decimals)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    std::string printed = text;
    if (printed.find_first_not_of("-0.") == std::string::npos && printed[0] == '-')
        printed.erase(0, 1);
    return printed;
}

int print(const Report& report, std::ostream& out, std::ostream& err)
{
    for (const Figure& figure : report.figures)
        out << figure.name << " = " << number(figure.value, figure.decimals) << "\n";
    for (const std::string& message : report.messages)
        err << "rinft_meas: " << message << "\n";
    return report.incomplete ? 1 : 0;
}

std::vector<std::string> names(const std::string& list)
{
    std::vector<std::string> found;
    std::size_t start = 0;
    while (true) {
        std::size_t comma = list.find(',', start);
        std::string name = list.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
        if (name.empty())
            throw UsageError("--columns has an empty name: '" + list + "'");
        found.push_back(name);
        if (comma == std::string::npos)
            return found;
        start = comma + 1;
    }
}

LoopOptions loop_options(const Options& options, bool with_window)
{
    LoopOptions loop;
    loop.n = options.integer("n", 2);
    if (with_window)
        loop.window = options.integer("window", 1);
    loop.vth = options.number("vth", 0.6);
    loop.from = options.number("from", 0);
    return loop;
}

}

int run(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    try {
        if (arguments.empty())
            throw UsageError("no command");
        const std::string& command = arguments[0];

        if (command == "period") {
            Options options(arguments, {"wave", "signal", "from", "to", "vth"});
            double from = options.number("from", -HUGE_VAL);
            double to = options.number("to", HUGE_VAL);
            std::string signal = options.text("signal");
            Wave wave = read_wave(options.text("wave"));
            return print(period_command(wave, signal, from, to, options.number("vth", 0)), out, err);
        }

        if (command == "loop") {
            Options options(arguments, {"wave", "n", "window", "vth", "from", "gate"});
            LoopOptions loop = loop_options(options, true);
            if (options.has("gate"))
                loop.gate = options.text("gate");
            Wave wave = read_wave(options.text("wave"));
            return print(loop_command(wave, loop), out, err);
        }

        if (command == "t1t0") {
            Options options(arguments, {"wave", "n", "vth", "from", "columns"});
            LoopOptions loop = loop_options(options, false);
            if (options.has("columns"))
                loop.columns = names(options.text("columns"));
            Wave wave = read_wave(options.text("wave"));
            t1t0_listing(wave, loop, out);
            return 0;
        }

        if (command == "agree") {
            Options options(arguments, {"transistor", "model", "start"});
            if (!options.has("start"))
                throw UsageError("option --start is required");
            double start_ns = options.number("start", 0) * 1e9;
            std::string transistor_path = options.text("transistor");
            std::string model_path = options.text("model");
            std::ifstream transistor_file(transistor_path);
            if (!transistor_file)
                throw InputError("cannot open " + transistor_path);
            std::ifstream model_file(model_path);
            if (!model_file)
                throw InputError("cannot open " + model_path);
            std::vector<CodeCycle> transistor = parse_transistor_listing(transistor_file, transistor_path, start_ns);
            std::vector<CodeCycle> model = parse_model_replay(model_file, model_path);
            return print(agree_command(transistor, model), out, err);
        }

        throw UsageError("unknown command '" + command + "'");
    } catch (const UsageError& error) {
        err << "rinft_meas: " << error.what() << "\n" << usage;
        return 2;
    } catch (const InputError& error) {
        err << "rinft_meas: " << error.what() << "\n";
        return 2;
    } catch (const MeasureError& error) {
        err << "rinft_meas: " << error.what() << "\n";
        return 1;
    }
}

#include "meas.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

int passed = 0;
int failed = 0;
std::filesystem::path scratch;

// CHECKS

void check(const std::string& name, bool good, const std::string& detail = "")
{
    if (good) {
        ++passed;
        std::cout << "ok   " << name << "\n";
    } else {
        ++failed;
        std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << "\n";
    }
}

void near(const std::string& name, double value, double expected, double tolerance)
{
    std::ostringstream detail;
    detail.precision(10);
    detail << "got " << value << ", expected " << expected << " within " << tolerance;
    check(name, std::fabs(value - expected) <= tolerance, detail.str());
}

std::string picoseconds(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%+.2f ps", seconds / ps);
    return text;
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

std::optional<double> figure(const Report& report, const std::string& name)
{
    for (const Figure& printed : report.figures)
        if (printed.name == name)
            return printed.value;
    return std::nullopt;
}

void near_figure(const std::string& name, const Report& report, const std::string& key, double expected,
                 double tolerance)
{
    auto value = figure(report, key);
    if (!value)
        check(name, false, key + " not printed");
    else
        near(name, *value, expected, tolerance);
}

std::string all_messages(const Report& report)
{
    std::string text;
    for (const std::string& message : report.messages)
        text += message + "\n";
    return text;
}

// SYNTHETIC WAVES

// A two-level signal with linear edges of a fixed duration centred on each transition, so
// that the mid-level crossing lies exactly on the transition time.
struct Trace {
    double low;
    double high;
    std::vector<double> transitions;   // alternating, first one rising
    double edge = 20 * ps;

    double operator()(double t) const
    {
        std::size_t started = std::upper_bound(transitions.begin(), transitions.end(), t + edge / 2)
                              - transitions.begin();
        if (started == 0)
            return low;
        double before = (started - 1) % 2 == 0 ? low : high;
        double after = (started - 1) % 2 == 0 ? high : low;
        double centre = transitions[started - 1];
        if (t >= centre + edge / 2)
            return after;
        return before + (after - before) * (t - (centre - edge / 2)) / edge;
    }
};

using Columns = std::vector<std::pair<std::string, std::function<double(double)>>>;

Wave sample(const Columns& columns, double step, double end)
{
    Wave wave;
    wave.source = "generated";
    for (const auto& column : columns)
        wave.names.push_back(column.first);
    wave.columns.resize(columns.size());
    long samples = std::lround(end / step);
    for (long i = 0; i <= samples; ++i) {
        double t = i * step;
        wave.time.push_back(t);
        for (std::size_t c = 0; c < columns.size(); ++c)
            wave.columns[c].push_back(columns[c].second(t));
    }
    return wave;
}

// Written as ngspice's wrdata does with wr_singlescale and wr_vecnames.
std::string write_wave(const Wave& wave, const std::string& name)
{
    std::filesystem::path path = scratch / name;
    std::ofstream file(path);
    file << " time           ";
    for (const std::string& column : wave.names)
        file << " " << column;
    file << "\n";
    char field[32];
    for (std::size_t i = 0; i < wave.time.size(); ++i) {
        std::snprintf(field, sizeof field, " %.8e", wave.time[i]);
        file << field;
        for (const auto& column : wave.columns) {
            std::snprintf(field, sizeof field, "  %.8e", column[i]);
            file << field;
        }
        file << " \n";
    }
    return path.string();
}

std::string write_text(const std::string& text, const std::string& name)
{
    std::filesystem::path path = scratch / name;
    std::ofstream(path) << text;
    return path.string();
}

struct Output {
    int status;
    std::string out;
    std::string err;
};

Output run_tool(const std::vector<std::string>& arguments)
{
    std::ostringstream out, err;
    int status = run(arguments, out, err);
    return {status, out.str(), err.str()};
}

void add_column(Wave& wave, const std::string& name, const std::function<double(double)>& value)
{
    wave.names.push_back(name);
    wave.columns.emplace_back();
    for (double t : wave.time)
        wave.columns.back().push_back(value(t));
}

// LOOP SCENARIO
//
// Reference edges r(0) .. r(last) every tref. The cycle ending at r(i) holds count(i)
// output periods, of which the last (T1) is longer than the others (T0) by offset(i).
// The logic clock rises 300 ps after every even reference edge, so odd edges are compared.
struct Scenario {
    int n = 16;
    int last = 21;
    double tref = 5 * ns;
    double first = 2 * ns;
    double delay = 40 * ps;
    std::map<int, double> offset;
    std::map<int, int> count;
    std::map<int, std::pair<double, double>> select;   // start before and end after r(i)
    std::map<int, double> decision;                    // early change after odd r(i)
    std::map<int, double> arm;                         // arm change after even r(i)
    double stop = HUGE_VAL;                            // output stops switching

    double period() const { return tref / n; }
    double td() const { return period() / 8; }
    double reference(int i) const { return first + i * tref; }
    double end() const { return reference(last) + 1 * ns; }
    double select_before() const { return 3 * td() - delay; }
    double select_after() const { return delay + td(); }

    std::vector<double> out_rising() const
    {
        std::vector<double> edges;
        for (double t = reference(0) + delay - period(); t > 0.3 * ns; t -= period())
            edges.insert(edges.begin(), t);
        for (int i = 1; i <= last; ++i) {
            int periods = count.count(i) ? count.at(i) : n;
            double extra = offset.count(i) ? offset.at(i) : 0;
            double t0 = (tref - extra) / periods;
            for (int k = 0; k < periods; ++k)
                edges.push_back(reference(i - 1) + delay + k * t0);
        }
        for (double t = reference(last) + delay; t < end() - 0.3 * ns; t += period())
            edges.push_back(t);
        edges.erase(std::upper_bound(edges.begin(), edges.end(), stop), edges.end());
        return edges;
    }

    Wave wave() const
    {
        std::vector<double> rising = out_rising();
        Trace out{-0.3, 0.3, {}};
        Trace ringin{-0.3, 0.3, {}};
        for (std::size_t k = 0; k < rising.size(); ++k) {
            out.transitions.push_back(rising[k]);
            if (k + 1 < rising.size())
                out.transitions.push_back((rising[k] + rising[k + 1]) / 2);
            ringin.transitions.push_back(rising[k] - td());
            ringin.transitions.push_back(rising[k] + 3 * td());
        }

        Trace ref{-0.3, 0.3, {}};
        Trace sel{-0.3, 0.3, {}};
        Trace clk{0, 1.2, {}};
        Trace early{0, 1.2, {}};
        Trace arm_trace{0, 1.2, {}};
        for (int i = 0; i <= last; ++i) {
            double r = reference(i);
            ref.transitions.push_back(r);
            ref.transitions.push_back(r + tref / 2);
            auto pulse = select.count(i) ? select.at(i) : std::make_pair(select_before(), select_after());
            sel.transitions.push_back(r - pulse.first);
            sel.transitions.push_back(r + pulse.second);
            if (i % 2 == 0) {
                clk.transitions.push_back(r + 0.3 * ns);
                clk.transitions.push_back(r + 5.3 * ns);
                arm_trace.transitions.push_back(r + (arm.count(i) ? arm.at(i) : 0.8 * ns));
            } else {
                early.transitions.push_back(r + (decision.count(i) ? decision.at(i) : 2.65 * ns));
            }
        }

        return sample({{"out", out}, {"ref", ref}, {"sel", sel}, {"ringin", ringin}, {"clk", clk},
                       {"early", early}, {"arm", arm_trace}},
                      4 * ps, end());
    }

    Report measure(int window) const
    {
        LoopOptions options;
        options.n = n;
        options.window = window;
        return loop_command(wave(), options);
    }
};

// PERIOD

void test_period()
{
    const double f = 3.2e9;
    const double period = 1 / f;
    const double phase = 0.37;

    for (double step : {1 * ps, 7 * ps}) {
        std::string label = " at " + std::to_string(std::lround(step / ps)) + " ps steps";

        Wave sine = sample({{"out", [&](double t) { return 0.3 * std::sin(2 * pi * f * t + phase); }}},
                           step, 20 * ns);
        Report report = period_command(sine, "out", 1 * ns, 19 * ns, 0);
        near_figure("period of a 3.2 GHz sine" + label, report, "period_ps", 312.5, 0.01);
        near_figure("frequency of a 3.2 GHz sine" + label, report, "freq_ghz", 3.2, 1e-4);

        Trace square{0, 1.2, {}};
        for (int k = 0; k < 64; ++k) {
            square.transitions.push_back(0.2 * ns + k * period);
            square.transitions.push_back(0.2 * ns + (k + 0.5) * period);
        }
        Wave wave = sample({{"v(clk)", square}}, step, 20 * ns);
        report = period_command(wave, "clk", -HUGE_VAL, HUGE_VAL, 0.6);
        near_figure("period of a 3.2 GHz square" + label, report, "period_ps", 312.5, 0.01);
        near_figure("periods of a 3.2 GHz square" + label, report, "periods", 63, 0);
    }

    Wave sine = sample({{"out", [&](double t) { return std::sin(2 * pi * f * t); }}}, 1 * ps, 3 * ns);
    Report report = period_command(sine, "out", 1.1 * ns, 1.3 * ns, 0);
    check("period from a single edge is missing", !figure(report, "period_ps") && report.incomplete);

    std::string path = write_wave(sample({{"out", [&](double t) { return std::sin(2 * pi * f * t); }}},
                                         7 * ps, 10 * ns), "sine.txt");
    Output output = run_tool({"period", "--wave", path, "--signal", "out", "--from", "2n", "--to", "8n"});
    check("period command prints period_ps", output.status == 0 && contains(output.out, "period_ps = 312.5"),
          output.out + output.err);
    check("period command counts 18 periods", contains(output.out, "periods = 18"), output.out);
}

// T1 - T0 AND LOCK

void test_t1t0()
{
    for (int n : {16, 15}) {
        for (double offset : {5 * ps, -5 * ps}) {
            Scenario scenario;
            scenario.n = n;
            for (int i = 1; i <= scenario.last; ++i)
                scenario.offset[i] = offset;
            Report report = scenario.measure(4);
            std::string label = " (N = " + std::to_string(n) + ", T1 - T0 = " + picoseconds(offset) + ")";
            near_figure("largest |T1 - T0|" + label, report, "t1t0_ps", 5, 0.01);
            near_figure("signed last T1 - T0" + label, report, "t1t0_last_ps", offset / ps, 0.01);
            near_figure("locked" + label, report, "locked", 1, 0);
            near_figure("compared cycles" + label, report, "compared", 11, 0);
            near_figure("no count error" + label, report, "count_errors", 0, 0);
            near_figure("mean period" + label, report, "period_ps", 5000.0 / n, 0.01);
        }
    }

    // Worst of two unequal values, in both orders
    for (bool large_first : {true, false}) {
        Scenario scenario;
        scenario.offset[15] = large_first ? -7 * ps : 3 * ps;
        scenario.offset[21] = large_first ? 3 * ps : -7 * ps;
        std::string label = large_first ? " (-7 ps, then +3 ps)" : " (+3 ps, then -7 ps)";
        Report report = scenario.measure(4);
        near_figure("largest |T1 - T0| is 7 ps" + label, report, "t1t0_ps", 7, 0.01);
        near_figure("last T1 - T0" + label, report, "t1t0_last_ps", large_first ? 3 : -7, 0.01);
        near_figure("locked at 7 ps" + label, report, "locked", 1, 0);
        near_figure("mean of the window" + label, report, "t1t0_mean_ps", -1, 0.01);
        near_figure("peak-to-peak of the window" + label, report, "t1t0_pp_ps", 10, 0.01);
    }

    // Judged from a gate: the slew before it is left out, every compared cycle after it counts
    Scenario gated;
    for (int i = 1; i <= gated.last; ++i)
        gated.offset[i] = i < 12 ? 20 * ps - i * ps : (i % 4 == 1 ? 2 * ps : -1 * ps);
    Wave gated_wave = gated.wave();
    double gate_time = gated.reference(11) + 1 * ns;
    add_column(gated_wave, "dither", [&](double t) { return t < gate_time ? 0.0 : 1.2; });
    LoopOptions gate_options;
    gate_options.n = 16;
    gate_options.window = 4;
    gate_options.gate = "dither";
    Report gated_report = loop_command(gated_wave, gate_options);
    near_figure("gate: cycles after it are judged", gated_report, "judged", 5, 0);
    near_figure("gate: largest |T1 - T0| after it", gated_report, "t1t0_ps", 2, 0.01);
    near_figure("gate: mean after it", gated_report, "t1t0_mean_ps", (3 * 2 - 2 * 1) / 5.0, 0.01);
    near_figure("gate: peak-to-peak after it", gated_report, "t1t0_pp_ps", 3, 0.01);
    near_figure("gate: locked", gated_report, "locked", 1, 0);
    near_figure("gate: spur over the cycles after it", gated_report, "period_ps", 312.5, 0.05);

    gate_options.window = 6;
    gated_report = loop_command(gated_wave, gate_options);
    near_figure("gate: too few cycles after it is not locked", gated_report, "locked", 0, 0);
    check("gate: too few cycles say why", contains(all_messages(gated_report), "only 5 compared"),
          all_messages(gated_report));

    Wave closed_wave = gated.wave();
    add_column(closed_wave, "dither", [](double) { return 0.0; });
    gate_options.window = 4;
    gated_report = loop_command(closed_wave, gate_options);
    near_figure("gate that never rises is not locked", gated_report, "locked", 0, 0);
    check("gate that never rises says so", contains(all_messages(gated_report), "dither never rises"),
          all_messages(gated_report));
    check("gate that never rises leaves t1t0_ps out", !figure(gated_report, "t1t0_ps"));

    bool refused = false;
    try {
        loop_command(gated.wave(), gate_options);
    } catch (const InputError&) {
        refused = true;
    }
    check("missing gate column is refused", refused);

    // Lock limit and window
    Scenario over;
    over.offset[17] = 9 * ps;
    Report report = over.measure(4);
    near_figure("9 ps in the window is not locked", report, "locked", 0, 0);
    near_figure("9 ps in the window is the largest", report, "t1t0_ps", 9, 0.01);
    check("unlocked run says why", contains(all_messages(report), "9.000 ps"), all_messages(report));

    Scenario earlier;
    earlier.offset[9] = 9 * ps;
    report = earlier.measure(4);
    near_figure("9 ps before the window is ignored", report, "t1t0_ps", 0, 0.01);
    near_figure("9 ps before the window keeps lock", report, "locked", 1, 0);

    Scenario uncompared;
    uncompared.offset[20] = 20 * ps;
    report = uncompared.measure(4);
    near_figure("cycles that are not compared are ignored", report, "t1t0_ps", 0, 0.01);

    // Count errors
    Scenario wrong;
    wrong.count[19] = 17;
    report = wrong.measure(4);
    near_figure("a cycle of 17 periods at N = 16 is counted", report, "count_errors", 1, 0);
    near_figure("a count error in the window breaks lock", report, "locked", 0, 0);
    near_figure("T1 - T0 skips the miscounted cycle", report, "t1t0_ps", 0, 0.01);

    Scenario short_cycle;
    short_cycle.count[4] = 15;
    report = short_cycle.measure(4);
    near_figure("a cycle of 15 periods at N = 16 is counted", report, "count_errors", 1, 0);
    near_figure("a count error before the window keeps lock", report, "locked", 1, 0);

    Scenario stopped;
    stopped.stop = stopped.reference(19) + 1 * ns;
    report = stopped.measure(4);
    near_figure("an output that stops gives count errors", report, "count_errors", 2, 0);
    near_figure("an output that stops is not locked", report, "locked", 0, 0);

    LoopOptions options;
    options.n = 16;
    options.window = 4;
    options.from = short_cycle.reference(5);
    report = loop_command(short_cycle.wave(), options);
    near_figure("a count error before --from is not counted", report, "count_errors", 0, 0);

    // Listing
    Scenario listed;
    listed.offset[21] = -4 * ps;
    options.from = 0;
    std::ostringstream text;
    t1t0_listing(listed.wave(), options, text);
    std::string listing = text.str();
    check("listing has one line per cycle", std::count(listing.begin(), listing.end(), '\n') == 1 + 21,
          listing);
    check("listing ends with the last cycle", contains(listing, "107.0000 16 -4.0000 1\n"), listing);

    Wave coded = listed.wave();
    add_column(coded, "fine", [&](double t) { return t < listed.reference(20) + 1 * ns ? 31.0 : 32.0; });
    options.columns = {"fine"};
    text.str("");
    t1t0_listing(coded, options, text);
    listing = text.str();
    check("listing names the extra column", contains(listing, "compared fine\n"), listing);
    check("listing gives the code at each reference edge",
          contains(listing, "97.0000 16 0.0000 1 31.0000\n") && contains(listing, "107.0000 16 -4.0000 1 32.0000\n"),
          listing);
    options.columns = {"medium"};
    refused = false;
    try {
        t1t0_listing(coded, options, text);
    } catch (const InputError&) {
        refused = true;
    }
    check("listing of a missing column is refused", refused);
}

// SELECT PULSE

void test_select()
{
    Scenario plain;
    const double td = plain.td();
    Report report = plain.measure(4);
    near_figure("select width of T/2", report, "select_width_periods", 0.5, 1e-4);
    near_figure("reference edge margin", report, "select_margin_ps", (3 * td - plain.delay) / ps, 0.01);
    near_figure("pulse ends 2 td from the ring input", report, "select_end_margin_ps", 2 * td / ps, 0.01);

    // Nearer end, at either place in the window
    for (int edge : {15, 21}) {
        std::string label = " (reference edge " + std::to_string(edge) + ")";

        Scenario early_end;
        early_end.select[edge] = {30 * ps, early_end.select_after()};
        report = early_end.measure(4);
        near_figure("start nearer the reference edge" + label, report, "select_margin_ps", 30, 0.01);

        // Edge 15 is compared but lies before the last four reference cycles
        Scenario late_end;
        late_end.select[edge] = {late_end.select_before(), 25 * ps};
        report = late_end.measure(4);
        near_figure("end nearer the reference edge" + label, report, "select_margin_ps", 25, 0.01);
        double ring_margin = edge == 21 ? 25 * ps - (late_end.delay - td) : 2 * td;
        near_figure("end near the ring input" + label, report, "select_end_margin_ps", ring_margin / ps, 0.01);
    }

    Scenario missed;
    missed.select[19] = {-20 * ps, 200 * ps};
    report = missed.measure(4);
    near_figure("reference edge before the pulse", report, "select_margin_ps", -20, 0.01);
    near_figure("width of the late pulse", report, "select_width_periods", 180 * ps / missed.period(), 1e-4);

    Scenario wide;
    wide.select[20] = {120 * ps, 130 * ps};
    report = wide.measure(4);
    near_figure("widest pulse in the window", report, "select_width_periods", 250 * ps / wide.period(), 1e-4);
    near_figure("wide pulse ends near the ring input", report, "select_end_margin_ps",
                (wide.delay + 3 * td - 130 * ps) / ps, 0.01);

    Scenario outside;
    outside.select[10] = {120 * ps, 130 * ps};
    report = outside.measure(4);
    near_figure("wide pulse before the window is ignored", report, "select_width_periods", 0.5, 1e-4);
}

// DECISION TIMING

void test_decision()
{
    std::vector<double> clk = {10 * ns, 20 * ns, 30 * ns, 40 * ns};

    std::vector<double> early = {7.5 * ns, 17.5 * ns, 28.8 * ns, 37.5 * ns};
    DecisionTiming timing = decision_timing(early, clk);
    near("setup picks the late change", *timing.setup / ns, 1.2, 1e-9);
    near("hold of the regular changes", *timing.hold / ns, 7.5, 1e-9);

    early = {8.8 * ns, 17.5 * ns, 27.5 * ns, 37.5 * ns};
    timing = decision_timing(early, clk);
    near("setup picks the first change", *timing.setup / ns, 1.2, 1e-9);

    early = {7.5 * ns, 10.8 * ns, 27.5 * ns, 37.5 * ns};
    timing = decision_timing(early, clk);
    near("hold picks the early change", *timing.hold / ns, 0.8, 1e-9);
    early = {7.5 * ns, 17.5 * ns, 27.5 * ns, 30.6 * ns};
    timing = decision_timing(early, clk);
    near("hold picks the last change", *timing.hold / ns, 0.6, 1e-9);

    timing = decision_timing({}, clk);
    check("no change gives no setup or hold", !timing.setup && !timing.hold);

    std::vector<double> compared = {15 * ns, 25 * ns, 35 * ns};
    near("quiet time before a comparison", *quiet_time({10.8 * ns, 20.8 * ns, 33 * ns}, compared) / ns, 2, 1e-9);
    near("quiet time after a comparison", *quiet_time({10.8 * ns, 16.5 * ns, 30.8 * ns}, compared) / ns, 1.5,
         1e-9);
    check("arm that never changes gives no quiet time", !quiet_time({}, compared));

    Scenario plain;
    Report report = plain.measure(4);
    near_figure("loop setup of the held decision", report, "setup_ns", 2.65, 1e-3);
    near_figure("loop hold of the held decision", report, "hold_ns", 7.35, 1e-3);
    near_figure("loop quiet time of arm", report, "quiet_ns", 4.2, 1e-3);

    Scenario late;
    late.decision[13] = 4.1 * ns;
    late.arm[20] = 4.4 * ns;
    report = late.measure(4);
    near_figure("loop setup of a late decision", report, "setup_ns", 1.2, 1e-3);
    near_figure("loop quiet time of a late arm change", report, "quiet_ns", 0.6, 1e-3);
}

// SPUR

void test_spur()
{
    const int n = 16;
    const double fref = 200e6;
    const double f0 = n * fref;
    const int cycles = 8;

    // Phase modulation of beta1 at fref and beta2 at 2 fref with phase theta. Written as
    // Bessel products, the sidebands are J1(beta1) (J0(beta2) -/+ J1(beta2)) for theta = 0,
    // so a second tone makes them unequal, and theta = pi swaps them.
    auto square_wave = [&](double beta1, double beta2, double theta) {
        auto phase = [&](double t) {
            double w = 2 * pi * fref;
            return 2 * pi * f0 * t + beta1 * std::sin(w * t) + beta2 * std::sin(2 * w * t + theta);
        };
        auto slope = [&](double t) {
            double w = 2 * pi * fref;
            return 2 * pi * f0 + beta1 * w * std::cos(w * t) + 2 * beta2 * w * std::cos(2 * w * t + theta);
        };
        auto edge = [&](double target) {
            double t = target / (2 * pi * f0);
            for (int i = 0; i < 20; ++i)
                t -= (phase(t) - target) / slope(t);
            return t;
        };
        std::vector<Pulse> highs;
        for (int k = 0; k < n * cycles; ++k)
            highs.push_back({edge(2 * pi * k), edge(2 * pi * k + pi)});
        return highs;
    };
    auto j0 = [](double x) { return 1 - x * x / 4 + std::pow(x, 4) / 64; };
    auto j1 = [](double x) { return x / 2 - std::pow(x, 3) / 16 + std::pow(x, 5) / 384; };

    near("phase modulation of 0.02 rad", spur_dbc(square_wave(0.02, 0, 0), f0, fref), -40, 0.2);
    near("phase modulation of 0.04 rad", spur_dbc(square_wave(0.04, 0, 0), f0, fref), 20 * std::log10(0.02), 0.2);

    double larger = 20 * std::log10(j1(0.02) * (j0(0.2) + j1(0.2)) / (j0(0.02) * j0(0.2)));
    near("larger of unequal sidebands, theta = 0", spur_dbc(square_wave(0.02, 0.2, 0), f0, fref), larger, 0.01);
    near("larger of unequal sidebands, theta = pi", spur_dbc(square_wave(0.02, 0.2, pi), f0, fref), larger, 0.01);

    // One long period in N. The time error is then a sawtooth sampled in N steps of delta/N,
    // whose first-order sideband is 2 pi f0 delta / (2 N sin(pi/N)). Falling edges midway
    // between rising edges average two neighbouring errors, which scales it by cos^2(pi/2N).
    // At 6.1 ps the larger sideband lies 0.15 dB above this, at 0.61 ps 0.015 dB.
    for (double delta : {6.1 * ps, -6.1 * ps, 0.61 * ps}) {
        Scenario scenario;
        for (int i = 1; i <= scenario.last; ++i)
            scenario.offset[i] = delta;
        double sideband = 2 * pi * f0 * std::fabs(delta) / (2 * n * std::sin(pi / n))
                          * std::pow(std::cos(pi / (2 * n)), 2);
        Report report = scenario.measure(4);
        near_figure("spur of one period in 16 off by " + picoseconds(delta), report,
                    "spur_dbc", 20 * std::log10(sideband), std::fabs(delta) > 1 * ps ? 0.2 : 0.03);
    }

    Scenario clean;
    Report report = clean.measure(4);
    auto value = figure(report, "spur_dbc");
    check("no spur without a period error", value && *value < -100,
          value ? std::to_string(*value) : "not printed");
}

// INPUT ERRORS

void test_errors()
{
    auto parse = [](const std::string& text) {
        std::istringstream in(text);
        try {
            parse_wave(in, "case.txt");
        } catch (const InputError& error) {
            return std::string(error.what());
        }
        return std::string();
    };

    std::string message = parse("time out\n0 0.1\n1e-12 0.2x\n");
    check("garbled number names the line and field", contains(message, "case.txt:3:") && contains(message, "0.2x"),
          message);
    message = parse("time out\n0 0.1\n2e-12 0.2\n1e-12 0.3\n");
    check("time going backwards names the line", contains(message, "case.txt:4:") && contains(message, "backwards"),
          message);
    message = parse("");
    check("empty file", contains(message, "case.txt: empty file"), message);
    message = parse("time out\n");
    check("header without rows", contains(message, "fewer than two data rows"), message);
    message = parse("time out\n0 0.1 0.2\n1e-12 0.2 0.3\n");
    check("row longer than the header", contains(message, "case.txt:2:"), message);
    message = parse("time out time ref\n0 0 0 0\n1e-12 0 1e-12 0\n");
    check("one time column a vector", contains(message, "wr_singlescale"), message);
    message = parse("time out\n0 nan\n1e-12 0.3\n");
    check("nan is not a number", contains(message, "case.txt:2:"), message);
    message = parse("time out\n0 1.58101007e-308\n1e-12 0.3\n");
    check("denormal value as ngspice writes it is a number", message.empty(), message);
    message = parse("time out\n0 1e999\n1e-12 0.3\n");
    check("overflowing value is not a number", contains(message, "case.txt:2:"), message);

    std::string missing = (scratch / "absent.txt").string();
    Output output = run_tool({"loop", "--wave", missing, "--n", "16", "--window", "4"});
    check("missing file fails with status 2", output.status == 2 && contains(output.err, "absent.txt"), output.err);

    Scenario scenario;
    Wave wave = scenario.wave();
    std::size_t sel = std::find(wave.names.begin(), wave.names.end(), "sel") - wave.names.begin();
    wave.names.erase(wave.names.begin() + sel);
    wave.columns.erase(wave.columns.begin() + sel);
    std::string path = write_wave(wave, "no_sel.txt");
    output = run_tool({"loop", "--wave", path, "--n", "16", "--window", "4"});
    check("missing column fails with status 2",
          output.status == 2 && contains(output.err, "'sel'") && contains(output.err, "no_sel.txt")
              && output.out.empty(),
          output.err);

    path = write_text("time out\n0 0.1\n1e-12 -0.1e\n", "garbled.txt");
    output = run_tool({"period", "--wave", path, "--signal", "out"});
    check("garbled file fails with status 2", output.status == 2 && contains(output.err, "garbled.txt:3:"),
          output.err);

    output = run_tool({"loop", "--wave", path, "--n", "16"});
    check("missing --window is a usage error", output.status == 2 && contains(output.err, "--window"), output.err);
    output = run_tool({"loop", "--wave", path, "--n", "1", "--window", "4"});
    check("N of 1 is refused", output.status == 2, output.err);
    output = run_tool({"spectrum", "--wave", path});
    check("unknown command is refused", output.status == 2, output.err);

    // Fewer compared cycles than the window
    Scenario brief;
    brief.last = 5;
    path = write_wave(brief.wave(), "few_cycles.txt");
    output = run_tool({"loop", "--wave", path, "--n", "16", "--window", "8"});
    check("few compared cycles are not locked", contains(output.out, "locked = 0\n"), output.out);
    check("few compared cycles say why", contains(output.err, "only 3 compared reference cycles, 8 needed"),
          output.err);
    check("few compared cycles leave t1t0_ps out", !contains(output.out, "t1t0_ps"), output.out);
    check("few compared cycles fail with status 1", output.status == 1, std::to_string(output.status));

    path = write_wave(scenario.wave(), "locked.txt");
    output = run_tool({"loop", "--wave", path, "--n", "16", "--window", "4"});
    check("locked run from a file", output.status == 0 && contains(output.out, "locked = 1\n")
                                        && contains(output.out, "compared = 11\n") && output.err.empty(),
          output.out + output.err);
    check("figures print in fixed point", contains(output.out, "t1t0_ps = 0.0000\n")
                                               && contains(output.out, "t1t0_last_ps = 0.0000\n"),
          output.out);
    output = run_tool({"t1t0", "--wave", path, "--n", "16"});
    check("t1t0 listing from a file", output.status == 0 && contains(output.out, "107.0000 16 0.0000 1\n"),
          output.out + output.err);
    output = run_tool({"t1t0", "--wave", path, "--n", "16", "--columns", "clk,"});
    check("empty column name is a usage error", output.status == 2 && contains(output.err, "empty name"), output.err);
    output = run_tool({"t1t0", "--wave", path, "--n", "16", "--columns", "clk,code"});
    check("listing of a missing column fails with status 2", output.status == 2 && contains(output.err, "'code'"),
          output.err);
    output = run_tool({"loop", "--wave", path, "--n", "16", "--window", "4", "--gate", "dither"});
    check("missing gate column fails with status 2", output.status == 2 && contains(output.err, "'dither'"),
          output.err);
}



// MODEL AGREEMENT

// Fine codes of an acquisition: steps of 16, 8, 4, 2 and 1 units, the last one back, so the
// first reversal at single steps falls on cycle lead + 10.
std::vector<int> acquisition_codes(int lead)
{
    std::vector<int> codes(lead, 32);
    for (int code : {16, 24, 20, 22, 21, 22, 21})
        codes.insert(codes.end(), 2, code);
    return codes;
}

std::string transistor_listing(const std::vector<int>& codes, double start_ns, double t1t0_ps)
{
    std::ostringstream text;
    text << "# time_ns count t1t0_ps compared medium fine state\n";
    text << (start_ns - 5) << " 16 50.0 1 60 32 0\n";
    for (std::size_t k = 0; k < codes.size(); ++k)
        text << start_ns + 5.0 * k << " 16 " << (k == 3 ? std::string("nan") : std::to_string(t1t0_ps)) << " "
             << k % 2 << " 60 " << codes[k] << " 7\n";
    return text.str();
}

std::string model_replay(const std::vector<int>& codes, double t1t0_ps)
{
    std::ostringstream text;
    text << "replay_offset_ps = 1.5\n";
    for (std::size_t k = 0; k < codes.size(); ++k)
        text << "t1t0." << k << " = " << 5.0 * k << " " << t1t0_ps << " " << k % 2 << " 60 " << codes[k] << "\n";
    text << "replay_cycles = " << codes.size() << "\n";
    return text.str();
}

void test_agree()
{
    std::istringstream transistor_text(transistor_listing(acquisition_codes(10), 100, 10));
    std::istringstream model_text(model_replay(acquisition_codes(12), 7));
    std::vector<CodeCycle> transistor = parse_transistor_listing(transistor_text, "listing", 100);
    std::vector<CodeCycle> model = parse_model_replay(model_text, "replay");
    check("listing keeps the cycles from the start write", transistor.size() == 24 && transistor[0].time_ns == 0,
          std::to_string(transistor.size()));
    Report report = agree_command(transistor, model);
    near_figure("transistor dither from the start write", report, "transistor_dither_ns", 100, 1e-9);
    near_figure("model dither two cycles later", report, "model_dither_ns", 110, 1e-9);
    near_figure("error in the time to the dither", report, "model_error_pct", 10, 1e-9);
    near_figure("rms difference of T1 - T0", report, "model_rms_diff_ps", 3, 1e-6);

    std::istringstream early_text(model_replay(acquisition_codes(6), 10));
    report = agree_command(transistor, parse_model_replay(early_text, "replay"));
    near_figure("an early model is as far off as a late one", report, "model_error_pct", 20, 1e-9);

    std::istringstream flat_text(model_replay(std::vector<int>(30, 32), 10));
    report = agree_command(transistor, parse_model_replay(flat_text, "replay"));
    check("a model that never dithers gives no figure", !figure(report, "model_error_pct") && report.incomplete,
          all_messages(report));

    auto refused = [](const std::string& text, bool listing) {
        std::istringstream in(text);
        try {
            if (listing)
                parse_transistor_listing(in, "case", 0);
            else
                parse_model_replay(in, "case");
        } catch (const InputError& error) {
            return std::string(error.what());
        }
        return std::string();
    };
    check("model line out of order is refused",
          contains(refused("t1t0.0 = 0 1 1 60 32\nt1t0.2 = 5 1 1 60 32\n", false), "case:2:"));
    check("garbled model line is refused", contains(refused("t1t0.0 = 0 1x 1 60 32\n", false), "case:1:"));
    check("short model line is refused", contains(refused("t1t0.0 = 0 1 1 60\n", false), "case:1:"));
    check("replay without cycles is refused", contains(refused("replay_cycles = 0\n", false), "no t1t0"));
    check("listing without a fine column is refused",
          contains(refused("# time_ns count t1t0_ps compared medium\n1 16 0 1 60\n", true), "'fine'"));
    check("listing without a header is refused", contains(refused("1 16 0 1 60 32\n", true), "header"));

    Output output = run_tool({"agree", "--transistor", write_text(transistor_listing(acquisition_codes(10), 100, 10),
                                                                  "listing.txt"),
                              "--model", write_text(model_replay(acquisition_codes(12), 7), "replay.txt"),
                              "--start", "100n"});
    check("agree from files", output.status == 0 && contains(output.out, "model_error_pct = 10.00\n"),
          output.out + output.err);
    output = run_tool({"agree", "--transistor", "listing.txt", "--model", "replay.txt"});
    check("agree without --start is a usage error", output.status == 2 && contains(output.err, "--start"), output.err);
    output = run_tool({"agree", "--transistor", (scratch / "absent.txt").string(), "--model",
                       (scratch / "replay.txt").string(), "--start", "0"});
    check("agree with a missing listing fails with status 2", output.status == 2 && contains(output.err, "absent.txt"),
          output.err);
}

}

int main(int argc, char** argv)
{
    scratch = argc > 1 ? std::filesystem::path(argv[1]) : std::filesystem::temp_directory_path();
    scratch /= "meas_cases";
    std::filesystem::create_directories(scratch);

    test_period();
    test_t1t0();
    test_select();
    test_decision();
    test_spur();
    test_errors();
    test_agree();

    std::filesystem::remove_all(scratch);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

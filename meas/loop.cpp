#include "meas.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace {

constexpr double lock_limit = 8e-12;   // the specification's largest |T1 - T0|

std::vector<double> from_time(const std::vector<double>& times, double from)
{
    std::vector<double> kept;
    for (double t : times)
        if (t >= from)
            kept.push_back(t);
    return kept;
}

std::string picoseconds(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.3f ps", seconds * 1e12);
    return text;
}

struct CycleData {
    std::vector<double> out_rising;
    std::vector<double> reference;
    std::vector<bool> compared;
    std::vector<ReferenceCycle> cycles;
};

// Edges are kept even when no cycle can be formed, for the figures that need no cycle.
CycleData cycle_data(const Wave& wave, const LoopOptions& options, std::string& problem)
{
    CycleData data;
    data.out_rising = rising_times(wave.crossings(wave.column("out"), 0));
    data.reference = from_time(rising_times(wave.crossings(wave.column("ref"), 0)), options.from);
    data.compared = compared_edges(wave, wave.column("clk"), data.reference, options.vth);
    try {
        data.cycles = reference_cycles(data.out_rising, data.reference, data.compared, options.n,
                                       wave.time.front(), wave.time.back());
    } catch (const MeasureError& error) {
        problem = error.what();
    }
    return data;
}

}

void Report::missing(const std::string& name, const std::string& reason)
{
    messages.push_back(name + " not measured: " + reason);
    incomplete = true;
}

Report loop_command(const Wave& wave, const LoopOptions& options)
{
    Report report;
    const std::size_t window = options.window;

    // Every column first, so that a missing one fails before any figure
    const auto& out = wave.column("out");
    wave.column("ref");
    const auto& sel = wave.column("sel");
    const auto& ringin = wave.column("ringin");
    const auto& clk = wave.column("clk");
    const auto& early = wave.column("early");
    const auto& arm = wave.column("arm");

    // Reference cycles
    std::string problem;
    const CycleData data = cycle_data(wave, options, problem);
    const auto& out_rising = data.out_rising;
    const auto& reference = data.reference;
    const auto& compared = data.compared;
    const auto& cycles = data.cycles;
    if (!problem.empty())
        report.messages.push_back(problem);

    std::vector<const ReferenceCycle*> compared_cycles;
    int count_errors = 0;
    for (const ReferenceCycle& cycle : cycles) {
        if (cycle.count != options.n)
            ++count_errors;
        if (cycle.compared)
            compared_cycles.push_back(&cycle);
    }

    // Judged cycles: the last window compared ones, or with a gate every one after it rises
    std::string unlocked;
    std::vector<const ReferenceCycle*> judged;
    std::vector<ReferenceCycle> span;
    if (!options.gate.empty()) {
        const std::vector<double> opened = rising_times(wave.crossings(wave.column(options.gate), options.vth));
        if (opened.empty()) {
            unlocked = options.gate + " never rises";
        } else {
            for (const ReferenceCycle* cycle : compared_cycles)
                if (cycle->opening_reference >= opened.front())
                    judged.push_back(cycle);
            for (const ReferenceCycle& cycle : cycles)
                if (cycle.opening_reference >= opened.front())
                    span.push_back(cycle);
            if (judged.size() < window)
                unlocked = "only " + std::to_string(judged.size()) + " compared reference cycles after "
                           + options.gate + " rises, " + std::to_string(window) + " needed";
        }
    } else {
        if (compared_cycles.size() < window)
            unlocked = "only " + std::to_string(compared_cycles.size()) + " compared reference cycles, "
                       + std::to_string(window) + " needed";
        else
            judged.assign(compared_cycles.end() - window, compared_cycles.end());
        if (cycles.size() >= window)
            span.assign(cycles.end() - window, cycles.end());
    }

    // Lock over the judged cycles
    std::optional<double> worst;
    const std::vector<Pulse> pulses = high_pulses(wave.crossings(sel, 0));
    if (!unlocked.empty()) {
        report.missing("t1t0_ps, t1t0_last_ps, t1t0_mean_ps, t1t0_pp_ps, select_margin_ps", unlocked);
    } else {
        int wrong = 0;
        double sum = 0, lowest = HUGE_VAL, highest = -HUGE_VAL;
        int right = 0;
        for (const ReferenceCycle* cycle : judged) {
            if (cycle->count != options.n) {
                ++wrong;
                continue;
            }
            double signed_error = cycle->t1 - cycle->t0;
            double error = std::fabs(signed_error);
            worst = worst ? std::max(*worst, error) : error;
            sum += signed_error;
            lowest = std::min(lowest, signed_error);
            highest = std::max(highest, signed_error);
            ++right;
        }

        if (worst) {
            report.add("t1t0_ps", *worst * 1e12);
            report.add("t1t0_mean_ps", sum / right * 1e12);
            report.add("t1t0_pp_ps", (highest - lowest) * 1e12);
        } else {
            report.missing("t1t0_ps, t1t0_mean_ps, t1t0_pp_ps", "no compared cycle with the right count");
        }
        if (judged.back()->count == options.n)
            report.add("t1t0_last_ps", (judged.back()->t1 - judged.back()->t0) * 1e12);
        else
            report.missing("t1t0_last_ps", "the last compared cycle has a count error");

        if (wrong > 0)
            unlocked = std::to_string(wrong) + " of the " + std::to_string(judged.size())
                       + " judged compared cycles have a count error";
        else if (*worst > lock_limit)
            unlocked = "largest |T1 - T0| is " + picoseconds(*worst);

        try {
            double margin = HUGE_VAL;
            for (const ReferenceCycle* cycle : judged)
                margin = std::min(margin, cover_margin(pulse_for(pulses, cycle->reference), cycle->reference));
            report.add("select_margin_ps", margin * 1e12);
        } catch (const MeasureError& error) {
            report.missing("select_margin_ps", error.what());
        }
    }

    report.figures.insert(report.figures.begin(), {"locked", unlocked.empty() ? 1.0 : 0.0, 0});
    if (!unlocked.empty())
        report.messages.push_back("not locked: " + unlocked);
    report.add("compared", static_cast<double>(compared_cycles.size()), 0);
    report.add("judged", static_cast<double>(judged.size()), 0);
    report.add("count_errors", count_errors, 0);

    // Period, select pulse and spur over the judged span of reference cycles
    if (span.size() < std::max<std::size_t>(window, 2)) {
        report.missing("period_ps, select_width_periods, select_end_margin_ps, spur_dbc",
                       "only " + std::to_string(span.size()) + " reference cycles judged, "
                       + std::to_string(std::max<std::size_t>(window, 2)) + " needed");
    } else if (span.back().last == span.front().first) {
        report.missing("period_ps, select_width_periods, select_end_margin_ps, spur_dbc",
                       "no output edge in the last " + std::to_string(span.size()) + " reference cycles");
    } else {
        const std::vector<ReferenceCycle>& last = span;
        std::size_t first_edge = last.front().first;
        std::size_t last_edge = last.back().last;
        double period = (out_rising[last_edge] - out_rising[first_edge]) / (last_edge - first_edge);
        report.add("period_ps", period * 1e12);

        try {
            const std::vector<double> ring_changes = change_times(wave.crossings(ringin, 0));
            double widest = 0;
            double nearest = HUGE_VAL;
            for (const ReferenceCycle& cycle : last) {
                const Pulse& pulse = pulse_for(pulses, cycle.reference);
                widest = std::max(widest, pulse.end - pulse.start);
                nearest = std::min(nearest, end_margin(pulse, ring_changes));
            }
            report.add("select_width_periods", widest / period);
            report.add("select_end_margin_ps", nearest * 1e12);
        } catch (const MeasureError& error) {
            report.missing("select_width_periods, select_end_margin_ps", error.what());
        }

        std::vector<Pulse> highs;
        for (const Pulse& high : high_pulses(wave.crossings(out, 0)))
            if (high.start >= out_rising[first_edge] && high.start < out_rising[last_edge])
                highs.push_back(high);
        double fref = last.size() / (last.back().reference - last.front().opening_reference);
        try {
            report.add("spur_dbc", spur_dbc(highs, options.n * fref, fref));
        } catch (const MeasureError& error) {
            report.missing("spur_dbc", error.what());
        }
    }

    // Decision setup and hold around the logic clock
    DecisionTiming timing = decision_timing(
        from_time(change_times(wave.crossings(early, options.vth)), options.from),
        from_time(rising_times(wave.crossings(clk, options.vth)), options.from));
    if (timing.setup)
        report.add("setup_ns", *timing.setup * 1e9);
    else
        report.missing("setup_ns", "early never changes before a clk rising edge");
    if (timing.hold)
        report.add("hold_ns", *timing.hold * 1e9);
    else
        report.missing("hold_ns", "early never changes after a clk rising edge");

    // Quiet time of arm around comparisons
    std::vector<double> compared_references;
    for (std::size_t i = 0; i < reference.size(); ++i)
        if (compared[i])
            compared_references.push_back(reference[i]);
    std::optional<double> quiet = quiet_time(
        from_time(change_times(wave.crossings(arm, options.vth)), options.from), compared_references);
    if (quiet)
        report.add("quiet_ns", *quiet * 1e9);
    else
        report.missing("quiet_ns", compared_references.empty() ? "no compared reference edge"
                                                               : "arm never changes");
    return report;
}

void t1t0_listing(const Wave& wave, const LoopOptions& options, std::ostream& out)
{
    std::string problem;
    const CycleData data = cycle_data(wave, options, problem);
    if (!problem.empty())
        throw MeasureError(problem);

    std::vector<const std::vector<double>*> extra;
    for (const std::string& name : options.columns)
        extra.push_back(&wave.column(name));

    out << "# time_ns count t1t0_ps compared";
    for (const std::string& name : options.columns)
        out << " " << name;
    out << "\n";

    for (const ReferenceCycle& cycle : data.cycles) {
        char line[96];
        if (cycle.count == options.n)
            std::snprintf(line, sizeof line, "%.4f %d %.4f %d", cycle.reference * 1e9, cycle.count,
                          (cycle.t1 - cycle.t0) * 1e12, cycle.compared ? 1 : 0);
        else
            std::snprintf(line, sizeof line, "%.4f %d nan %d", cycle.reference * 1e9, cycle.count,
                          cycle.compared ? 1 : 0);
        out << line;
        for (const std::vector<double>* column : extra) {
            std::snprintf(line, sizeof line, " %.4f", wave.value_at(*column, cycle.reference));
            out << line;
        }
        out << "\n";
    }
}

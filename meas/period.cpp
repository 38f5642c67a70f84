#include "meas.hpp"

PeriodResult measure_period(const std::vector<double>& rising, double from, double to)
{
    std::vector<double> edges;
    for (double t : rising)
        if (t >= from && t <= to)
            edges.push_back(t);
    if (edges.size() < 2)
        throw MeasureError("fewer than two rising crossings in the window");

    int periods = static_cast<int>(edges.size()) - 1;
    return {(edges.back() - edges.front()) / periods, periods};
}

Report period_command(const Wave& wave, const std::string& signal, double from, double to,
                      double threshold)
{
    Report report;
    const auto& values = wave.column(signal);
    try {
        PeriodResult result = measure_period(rising_times(wave.crossings(values, threshold)), from, to);
        report.add("period_ps", result.period * 1e12);
        report.add("freq_ghz", 1e-9 / result.period, 6);
        report.add("periods", result.periods, 0);
    } catch (const MeasureError& error) {
        report.missing("period_ps", error.what());
    }
    return report;
}

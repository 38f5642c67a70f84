#include "meas.hpp"

#include <algorithm>

namespace {

constexpr double clk_lookback = 1e-9;

struct Injection {
    double reference;
    std::size_t index;
    bool compared;
};

}

// The logic clock rises a few hundred ps after every second reference edge, so it is
// high 1 ns before exactly the mid-cycle edges that the comparator uses.
std::vector<bool> compared_edges(const Wave& wave, const std::vector<double>& clk,
                                 const std::vector<double>& reference, double vth)
{
    std::vector<bool> compared;
    for (double r : reference) {
        double t = r - clk_lookback;
        compared.push_back(t >= wave.time.front() && wave.value_at(clk, t) > vth);
    }
    return compared;
}

double injection_delay(const std::vector<double>& out_rising, const std::vector<double>& reference)
{
    if (out_rising.empty())
        throw MeasureError("no rising crossing of the output");
    if (reference.empty())
        throw MeasureError("no rising crossing of the reference");

    std::vector<double> delays;
    for (double r : reference)
        delays.push_back(out_rising[nearest_index(out_rising, r)] - r);
    std::size_t middle = delays.size() / 2;
    std::nth_element(delays.begin(), delays.begin() + middle, delays.end());
    return delays[middle];
}

std::vector<ReferenceCycle> reference_cycles(const std::vector<double>& out_rising,
                                             const std::vector<double>& reference,
                                             const std::vector<bool>& compared, int n, double start,
                                             double end)
{
    if (out_rising.size() < 2)
        throw MeasureError("fewer than two rising crossings of the output");
    double delay = injection_delay(out_rising, reference);

    std::vector<double> periods;
    for (std::size_t k = 1; k < out_rising.size(); ++k)
        periods.push_back(out_rising[k] - out_rising[k - 1]);
    std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
    double guard = periods[periods.size() / 2] / 2;

    // Injected edges. A reference edge whose injected edge may fall outside the record is
    // skipped, but one after the output has stopped is kept, so that it shows as a count error.
    std::vector<Injection> injected;
    for (std::size_t i = 0; i < reference.size(); ++i) {
        double expected = reference[i] + delay;
        if (expected < start + guard || expected > end - guard)
            continue;
        injected.push_back({reference[i], nearest_index(out_rising, expected), compared[i]});
    }

    // Cycles between injections
    std::vector<ReferenceCycle> cycles;
    for (std::size_t j = 1; j < injected.size(); ++j) {
        ReferenceCycle cycle{};
        cycle.opening_reference = injected[j - 1].reference;
        cycle.reference = injected[j].reference;
        cycle.first = injected[j - 1].index;
        cycle.last = injected[j].index;
        cycle.count = static_cast<int>(cycle.last) - static_cast<int>(cycle.first);
        cycle.compared = injected[j].compared;
        if (cycle.count == n) {
            cycle.t1 = out_rising[cycle.last] - out_rising[cycle.last - 1];
            cycle.t0 = (out_rising[cycle.last - 1] - out_rising[cycle.first]) / (n - 1);
        }
        cycles.push_back(cycle);
    }
    return cycles;
}

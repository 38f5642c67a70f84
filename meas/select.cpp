#include "meas.hpp"

#include <algorithm>
#include <cmath>

namespace {

double distance(const Pulse& pulse, double t)
{
    if (t < pulse.start)
        return pulse.start - t;
    if (t > pulse.end)
        return t - pulse.end;
    return 0;
}

double nearest_change(const std::vector<double>& changes, double t)
{
    return std::fabs(changes[nearest_index(changes, t)] - t);
}

}

const Pulse& pulse_for(const std::vector<Pulse>& pulses, double reference)
{
    if (pulses.empty())
        throw MeasureError("no select pulse");

    auto after = std::upper_bound(pulses.begin(), pulses.end(), reference,
                                  [](double t, const Pulse& pulse) { return t < pulse.start; });
    if (after == pulses.begin())
        return *after;
    auto before = after - 1;
    if (after == pulses.end() || distance(*before, reference) <= distance(*after, reference))
        return *before;
    return *after;
}

// Negative when the reference edge lies outside its pulse.
double cover_margin(const Pulse& pulse, double reference)
{
    return std::min(reference - pulse.start, pulse.end - reference);
}

double end_margin(const Pulse& pulse, const std::vector<double>& ring_changes)
{
    if (ring_changes.empty())
        throw MeasureError("the multiplexer ring input never switches");
    return std::min(nearest_change(ring_changes, pulse.start), nearest_change(ring_changes, pulse.end));
}

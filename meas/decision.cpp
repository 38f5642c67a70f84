#include "meas.hpp"

#include <algorithm>
#include <cmath>

DecisionTiming decision_timing(const std::vector<double>& early_changes,
                               const std::vector<double>& clk_rising)
{
    DecisionTiming timing;
    for (double edge : clk_rising) {
        auto after = std::upper_bound(early_changes.begin(), early_changes.end(), edge);
        if (after != early_changes.begin()) {
            double setup = edge - *(after - 1);
            timing.setup = timing.setup ? std::min(*timing.setup, setup) : setup;
        }
        if (after != early_changes.end()) {
            double hold = *after - edge;
            timing.hold = timing.hold ? std::min(*timing.hold, hold) : hold;
        }
    }
    return timing;
}

std::optional<double> quiet_time(const std::vector<double>& arm_changes,
                                 const std::vector<double>& compared_references)
{
    std::optional<double> quiet;
    if (arm_changes.empty())
        return quiet;
    for (double r : compared_references) {
        double gap = std::fabs(arm_changes[nearest_index(arm_changes, r)] - r);
        quiet = quiet ? std::min(*quiet, gap) : gap;
    }
    return quiet;
}

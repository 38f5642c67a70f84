#include "ring.hpp"

#include <algorithm>
#include <cmath>

namespace rinft {

Ring::Ring(const Params& params) : params_(params), point_(params.at(27.0)) {}

void Ring::set_temperature(double celsius)
{
    point_ = params_.at(celsius);
}

void Ring::settle(double time_ps)
{
    double elapsed_ns = (time_ps - time_ps_) * 1e-3;
    if (elapsed_ns <= 0.0)
        return;
    auto follow = [elapsed_ns](double reached, double target, double tau_ns) {
        if (tau_ns <= 0.0)
            return target;
        return target + (reached - target) * std::exp(-elapsed_ns / tau_ns);
    };
    medium_tail_ = follow(medium_tail_, medium_, params_.medium_settle_ns);
    fine_tail_ = follow(fine_tail_, fine_, params_.fine_settle_ns);
    time_ps_ = time_ps;
}

void Ring::set_codes(double time_ps, int band, int medium, int fine)
{
    settle(time_ps);
    band_ = band;
    medium_ = medium;
    fine_ = fine;
}

// T = P(band) + (medium - 64) dM + (fine - 32) dF
// A floor keeps a temperature far outside the points from stopping the event time.
double Ring::period_at(int band, double medium, double fine) const
{
    double period = point_.period_ps[band] + (medium - medium_mid) * point_.medium_step_ps
                  + (fine - fine_mid) * point_.fine_step_ps + offset_ps_;
    return std::max(period, 1.0);
}

double Ring::period(double time_ps)
{
    settle(time_ps);
    return period_at(band_, medium_tail_, fine_tail_);
}

double Ring::settled_period() const
{
    return period_at(band_, medium_, fine_);
}

}

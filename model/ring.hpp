#pragma once

#include "params.hpp"

namespace rinft {

// Free period of the ring from its codes and temperature. The tail currents follow a code
// change exponentially, so the period is taken from the codes they have reached.
class Ring {
public:
    explicit Ring(const Params& params);

    void set_temperature(double celsius);
    void set_codes(double time_ps, int band, int medium, int fine);
    void set_offset(double ps) { offset_ps_ = ps; }

    double period(double time_ps);
    double settled_period() const;
    double period_at(int band, double medium, double fine) const;

    double temperature() const { return point_.celsius; }
    const TemperaturePoint& point() const { return point_; }
    double medium_step() const { return point_.medium_step_ps; }
    double fine_step() const { return point_.fine_step_ps; }
    int band() const { return band_; }
    int medium() const { return medium_; }
    int fine() const { return fine_; }

private:
    void settle(double time_ps);

    const Params& params_;
    TemperaturePoint point_;
    double offset_ps_ = 0.0;

    int band_ = 0;
    int medium_ = medium_mid;
    int fine_ = fine_mid;
    double medium_tail_ = medium_mid;   // code the medium tail current has reached
    double fine_tail_ = fine_mid;
    double time_ps_ = 0.0;
};

}

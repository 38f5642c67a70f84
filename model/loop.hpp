#pragma once

#include "control.hpp"
#include "params.hpp"
#include "ring.hpp"

#include <functional>
#include <limits>
#include <memory>

namespace rinft {

// One count cycle of the divider, closed by its last edge e(N)
struct Cycle {
    double time_ps = 0.0;        // e(N)
    double t1_ps = 0.0;          // e(N) - e(N-1) as injected
    double t0_ps = 0.0;          // free period at e(N)
    double deviation_ps = 0.0;   // mean distance of the cycle's edges from the reference grid
    int count = 0;               // N
    bool inject = false;         // select pulse enabled
    bool injected = false;       // reference edge inside the select pulse
    bool compared = false;       // closed on the mid-cycle reference edge
    bool arm_t1 = false;

    double t1_t0_ps() const { return t1_ps - t0_ps; }
};

// Event-driven loop: reference, logic clock, ring with its multiplexer, divider and comparator
// around the control logic. Times are in ps.
class Loop {
public:
    Loop(const Params& params, std::unique_ptr<Control> control);

    void advance(double nanoseconds);
    void write(unsigned address, uint16_t data);
    uint16_t read(unsigned address);
    void set_temperature(double celsius) { ring_.set_temperature(celsius); }
    void set_reference(bool present, double period_ps);

    double time_ps() const { return now_; }
    bool locked() const { return outputs_.locked; }
    const ControlOutputs& outputs() const { return outputs_; }
    const Params& params() const { return params_; }
    Ring& ring() { return ring_; }
    const Cycle& last_cycle() const { return last_cycle_; }
    double reference_period_ps() const { return reference_period_ps_; }

    long lock_losses() const { return lock_losses_; }
    long carries() const { return carries_; }
    long t1_decisions() const { return t1_decisions_; }
    double lock_time_ps() const { return lock_time_ps_; }   // last rise of the lock pin

    std::function<void(const Cycle&)> on_cycle;
    std::function<void()> on_clock;    // after every clk_ctl rise, once the logic has settled

    // Writes logic state between clock edges and settles the logic on it
    void deposit(const std::function<void(Control&)>& change);

    static constexpr double never = std::numeric_limits<double>::infinity();
    static constexpr double halver_delay_ps = 200.0;   // reference edge to clk_ctl

private:
    bool step(double limit_ps);
    void reference_edge();
    void clock_edge();
    void ring_edge();
    void evaluate();
    void apply(const ControlOutputs& next);

    void start_cycle(double time_ps);
    void close_cycle(double time_ps, bool forced);
    void schedule_next_edge();
    bool prescaler_edge() const;
    double dcdl_delay_ps() const;
    bool reference_high_at(double time_ps) const;
    double reference_rise_from(double time_ps) const;

    const Params& params_;
    std::unique_ptr<Control> control_;
    Ring ring_;
    ControlInputs inputs_;
    ControlOutputs outputs_;
    double now_ = 0.0;

    // REFERENCE AND LOGIC CLOCK
    bool reference_present_ = true;
    double reference_period_ps_;
    bool reference_high_ = false;
    double next_rise_ps_;
    double next_fall_ps_ = never;
    double last_rise_ps_ = -never;
    bool last_rise_mid_ = false;       // clk_ctl falls on it, so it is compared
    bool clock_level_ = false;         // level clk_ctl takes at its pending toggle
    double clock_toggle_ps_ = never;
    long clock_rises_ = 0;

    // RING AND MULTIPLEXER
    bool running_ = false;
    double last_edge_ps_ = 0.0;
    double edge_period_ps_ = 0.0;      // free period taken at the last edge
    bool last_forced_ = false;
    double next_edge_ps_ = never;
    bool next_forced_ = false;

    // DIVIDER
    enum class Align { none, wait_reference, wait_ring } align_ = Align::none;
    bool counting_ = false;
    int position_ = 0;                 // edges since e0
    long held_edges_ = 0;
    double cycle_reference_ps_ = 0.0;
    double deviation_sum_ps_ = 0.0;
    int cycle_edges_ = 0;

    // COMPARATOR
    bool decision_ = false;            // arbiter, reset after each hold
    bool await_t0_ = false;            // T0 interval ends at e(N+1)
    double t0_start_ps_ = 0.0;
    double t0_dcdl_ps_ = 0.0;

    // OBSERVED
    Cycle last_cycle_;
    long lock_losses_ = 0;
    long carries_ = 0;
    long t1_decisions_ = 0;
    double lock_time_ps_ = never;
};

}

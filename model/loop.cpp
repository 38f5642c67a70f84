#include "loop.hpp"

#include <algorithm>
#include <cmath>

namespace rinft {

Loop::Loop(const Params& params, std::unique_ptr<Control> control)
    : params_(params), control_(std::move(control)), ring_(params),
      reference_period_ps_(params.reference_ps), next_rise_ps_(params.reference_ps / 2)
{
    // POWER-ON RESET
    inputs_.rst_n = false;
    evaluate();
    advance(20.0);
    inputs_.rst_n = true;
    evaluate();

    // The logic releases its reset over a few clk_ctl cycles, so a write right after
    // opening would be lost.
    advance(50.0);
}

// EVENTS
// Ties go to the reference first, so a ring edge forced onto a reference edge
// comes after it, and to the ring before the logic clock.

bool Loop::step(double limit_ps)
{
    double reference = !reference_present_ ? never : reference_high_ ? next_fall_ps_ : next_rise_ps_;
    double next = std::min({reference, next_edge_ps_, clock_toggle_ps_});
    if (next > limit_ps)
        return false;

    now_ = next;
    if (next == reference)
        reference_edge();
    else if (next == next_edge_ps_)
        ring_edge();
    else
        clock_edge();
    return true;
}

void Loop::advance(double nanoseconds)
{
    double until = now_ + nanoseconds * 1e3;
    while (step(until)) {
    }
    now_ = std::max(now_, until);
}

// One write cycle: the register port is sampled at the next clk_ctl rise. Without a
// reference there is no such edge, so the write is dropped after four reference periods.
void Loop::write(unsigned address, uint16_t data)
{
    inputs_.reg_addr = address;
    inputs_.reg_wdata = data;
    inputs_.reg_we = true;
    evaluate();

    long target = clock_rises_ + 1;
    double limit = now_ + 4 * reference_period_ps_;
    while (clock_rises_ < target && step(limit)) {
    }

    inputs_.reg_we = false;
    evaluate();
}

uint16_t Loop::read(unsigned address)
{
    inputs_.reg_addr = address;
    evaluate();
    return outputs_.reg_rdata;
}

void Loop::set_reference(bool present, double period_ps)
{
    if (!present) {
        reference_present_ = false;
        reference_high_ = false;
    } else if (!reference_present_ || period_ps != reference_period_ps_) {
        reference_present_ = true;
        reference_period_ps_ = period_ps;
        reference_high_ = false;
        next_rise_ps_ = now_ + period_ps / 2;
    }
    schedule_next_edge();
}

// REFERENCE
// clk_ctl toggles a halver delay after every reference rise. The rise on which it falls
// is the mid-cycle edge, the only one compared. The detector holds its decision at the
// reference fall after it, and the arbiter is reset right after.

void Loop::reference_edge()
{
    if (!reference_high_) {
        reference_high_ = true;
        last_rise_ps_ = now_;
        next_fall_ps_ = now_ + reference_period_ps_ / 2;
        next_rise_ps_ = now_ + reference_period_ps_;

        clock_level_ = !clock_level_;
        last_rise_mid_ = !clock_level_;
        clock_toggle_ps_ = now_ + halver_delay_ps;

        if (align_ == Align::wait_reference)
            align_ = Align::wait_ring;
    } else {
        reference_high_ = false;
        if (!clock_level_) {
            inputs_.early = decision_;
            decision_ = false;
        }
    }
}

void Loop::clock_edge()
{
    clock_toggle_ps_ = never;
    inputs_.clk_ctl = clock_level_;
    if (clock_level_)
        ++clock_rises_;
    evaluate();
    if (clock_level_ && on_clock)
        on_clock();
}

bool Loop::reference_high_at(double time_ps) const
{
    if (!reference_present_)
        return false;
    double phase = std::fmod(time_ps - next_rise_ps_, reference_period_ps_);
    if (phase < 0)
        phase += reference_period_ps_;
    return phase < reference_period_ps_ / 2;
}

double Loop::reference_rise_from(double time_ps) const
{
    if (!reference_present_)
        return never;
    double phase = std::fmod(time_ps - next_rise_ps_, reference_period_ps_);
    if (phase < 0)
        phase += reference_period_ps_;
    return phase == 0 ? time_ps : time_ps + reference_period_ps_ - phase;
}

// LOGIC

void Loop::deposit(const std::function<void(Control&)>& change)
{
    change(*control_);
    evaluate();
}

void Loop::evaluate()
{
    control_->evaluate(inputs_);
    apply(control_->outputs());
}

void Loop::apply(const ControlOutputs& next)
{
    ControlOutputs last = outputs_;
    outputs_ = next;

    if (next.band != ring_.band() || next.medium != ring_.medium() || next.fine != ring_.fine())
        ring_.set_codes(now_, next.band, next.medium, next.fine);

    // A carry leaves one end of the fine DAC for its midpoint as medium moves by one.
    if (std::abs(next.medium - last.medium) == 1 && next.fine == fine_mid
        && ((next.medium > last.medium && last.fine == 63) || (next.medium < last.medium && last.fine == 0)))
        ++carries_;

    if (next.locked && !last.locked)
        lock_time_ps_ = now_;
    if (!next.locked && last.locked)
        ++lock_losses_;

    // The bias enable gates the ring's tails.
    if (next.en && !running_) {
        running_ = true;
        last_edge_ps_ = now_;
        last_forced_ = false;
        counting_ = false;
        held_edges_ = 0;
    } else if (!next.en && running_) {
        running_ = false;
        counting_ = false;
        align_ = Align::none;
    }

    // The release of load is retimed to the first ring edge after a reference edge.
    if (next.load && !last.load) {
        counting_ = false;
        align_ = Align::none;
    } else if (!next.load && last.load) {
        align_ = Align::wait_reference;
    }

    if (next.inject != last.inject || next.en != last.en || next.load != last.load || next.m != last.m
        || next.s != last.s)
        schedule_next_edge();
}

// RING EDGE

void Loop::ring_edge()
{
    double time = now_;
    bool forced = next_forced_;
    int count = outputs_.count();

    bool toggle = false;
    if (align_ == Align::wait_ring) {
        align_ = Align::none;
        counting_ = true;
        position_ = 0;
        start_cycle(time);
        toggle = true;
    } else if (counting_) {
        if (++position_ >= count) {
            close_cycle(time, forced);
            position_ = 0;
            start_cycle(time);
        }
        toggle = prescaler_edge();
    } else {
        // A held counter leaves the prescaler dividing by four.
        toggle = (++held_edges_ % 4 == 0);
    }

    if (counting_) {
        deviation_sum_ps_ += time - (cycle_reference_ps_ + position_ * reference_period_ps_ / count);
        ++cycle_edges_;
    }

    // T0 of a compared cycle: e(N) to e(N+1), E1 through the DCDL
    if (await_t0_ && counting_ && position_ == 1) {
        decision_ = (time - t0_start_ps_) > t0_dcdl_ps_;
        await_t0_ = false;
    }

    last_edge_ps_ = time;
    last_forced_ = forced;

    if (toggle) {
        inputs_.div_half = !inputs_.div_half;
        evaluate();
    }
    schedule_next_edge();
}

// Prescaler cycles of five come first (S of them), then cycles of four, M in all.
// div_half toggles once a prescaler cycle.
bool Loop::prescaler_edge() const
{
    int start = 0;
    for (int cycle = 0; cycle < outputs_.prescaler_cycles(); ++cycle) {
        if (position_ == start)
            return true;
        start += cycle < outputs_.s ? 5 : 4;
    }
    return false;
}

// DCDL = offset + coarse dC + fine units dF, each at the die's temperature
double Loop::dcdl_delay_ps() const
{
    const TemperaturePoint& point = ring_.point();
    return point.dcdl_offset_ps + outputs_.coarse * point.dcdl_coarse_ps + outputs_.dcdl_fine * point.dcdl_fine_ps;
}

void Loop::start_cycle(double time_ps)
{
    cycle_reference_ps_ = time_ps;
    if (reference_present_) {
        double before = reference_rise_from(time_ps) - reference_period_ps_;
        double after = reference_rise_from(time_ps);
        cycle_reference_ps_ = (time_ps - before < after - time_ps) ? before : after;
    }
    deviation_sum_ps_ = 0.0;
    cycle_edges_ = 0;
}

void Loop::close_cycle(double time_ps, bool forced)
{
    Cycle cycle;
    cycle.time_ps = time_ps;
    cycle.t1_ps = time_ps - last_edge_ps_;
    cycle.t0_ps = ring_.period(time_ps);
    cycle.deviation_ps = cycle_edges_ ? deviation_sum_ps_ / cycle_edges_ : 0.0;
    cycle.count = outputs_.count();
    cycle.inject = outputs_.inject;
    cycle.injected = forced;
    cycle.arm_t1 = outputs_.arm_t1;

    // Compared when the nearest reference rise is the mid-cycle one
    if (reference_present_) {
        double next_rise = reference_rise_from(time_ps);
        bool last_nearer = last_rise_ps_ > -never && time_ps - last_rise_ps_ <= next_rise - time_ps;
        cycle.compared = last_nearer ? last_rise_mid_ : !last_rise_mid_;
    }

    // The block sharing cancels the common offsets, so only the residual trip point of
    // the comparator is applied, on T1 cycles, where it shows as T1 - T0.
    if (cycle.compared) {
        if (cycle.arm_t1) {
            decision_ = (cycle.t1_ps - params_.comparator_offset_ps) > dcdl_delay_ps();
            ++t1_decisions_;
        } else {
            await_t0_ = true;
            t0_start_ps_ = time_ps;
            t0_dcdl_ps_ = dcdl_delay_ps();
        }
    }

    last_cycle_ = cycle;
    if (on_cycle)
        on_cycle(cycle);
}

// NEXT EDGE
// The select pulse is T/2 wide, centred on the free e(N). A reference rise inside it
// becomes e(N). Outside it the multiplexer passes the reference level while the pulse
// lasts, so e(N) lands on the pulse start when the reference is already high and on
// the pulse end when it stays low.

void Loop::schedule_next_edge()
{
    if (!running_) {
        next_edge_ps_ = never;
        return;
    }

    double period = ring_.period(last_edge_ps_);
    edge_period_ps_ = period;
    double free = last_edge_ps_ + period + (last_forced_ ? params_.injection_extra_ps : 0.0);
    double edge = free;
    next_forced_ = false;

    bool last_of_count = counting_ && position_ + 1 >= outputs_.count();
    if (last_of_count && outputs_.inject) {
        double open = free - period / 4;
        double close = free + period / 4;
        double rise = reference_rise_from(open);
        if (reference_high_at(open)) {
            edge = open;
        } else if (rise <= close) {
            edge = rise;
            next_forced_ = true;
        } else {
            edge = close;
        }
    }

    next_edge_ps_ = std::max(edge, now_);
}

}

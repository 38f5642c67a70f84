#include "scenarios.hpp"

#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

namespace rinft {

namespace {

constexpr long cold_limit_cycles = 10000;    // reference cycles allowed for a cold start
constexpr double poll_ns = 100.0;
constexpr double tracking_settle_ns = 20000.0;
constexpr int tracking_fraction_bits = 5;    // F of the tracking gear
constexpr int typical_count = 16;

// ctrl fields and sequencer states beyond ctrl_word
constexpr int ctrl_gear_override_shift = 8;
constexpr uint16_t ctrl_short_window = 1 << 10;
constexpr int state_pull_in = 5;
constexpr int state_dcdl = 6;

std::string number(double value, int decimals = 4)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    return text;
}

std::string celsius(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

void print(std::ostream& out, const std::string& name, const std::string& value)
{
    out << name << " = " << value << "\n";
}

void print(std::ostream& out, const std::string& name, double value, int decimals = 4)
{
    print(out, name, number(value, decimals));
}

// Input-referred rms at the detector: the DCDL step as quantisation, and the ring's white
// jitter over T1 (N - 1 periods to the reference edge) and the stored T0 (one period).
double detector_rms_ps(const Params& params, Loop& loop, int n)
{
    double ring_ps = params.ring_jitter_fs_per_cycle * 1e-3;
    double dcdl_ps = loop.ring().point().dcdl_fine_ps;
    return std::sqrt(dcdl_ps * dcdl_ps / 12 + n * ring_ps * ring_ps);
}

// T1 - T0 moves by N dF / 2^F a decision in the tracking gear.
double tracking_bandwidth_hz(const Params& params, Loop& loop, int n, double decision_rate_hz)
{
    double step_ps = n * loop.ring().fine_step() / (1 << tracking_fraction_bits);
    return bang_bang_bandwidth_hz(step_ps, detector_rms_ps(params, loop, n), decision_rate_hz);
}

Loop locked_loop(const Params& params, const ControlFactory& control, double temperature_c, int n)
{
    Loop loop(params, control());
    loop.set_temperature(temperature_c);
    lock_from_cold(loop, n, cold_limit_cycles);
    return loop;
}

}

// REGISTERS

uint16_t ctrl_word(int n, bool start, bool manual)
{
    return static_cast<uint16_t>(1 | ((n & 0x1f) << 1) | (start ? 1 << 6 : 0) | (manual ? 1 << 7 : 0));
}

Status::Status(uint16_t word)
    : locked(word & 1), lock_lost(word >> 1 & 1), failed(word >> 2 & 1), reference_lost(word >> 3 & 1),
      state(word >> 4 & 0xf), gear(word >> 8 & 3)
{
}

double lock_from_cold(Loop& loop, int n, long limit_cycles)
{
    double start = loop.time_ps();
    loop.write(reg_ctrl, ctrl_word(n, false));
    loop.write(reg_ctrl, ctrl_word(n, true));

    long polls = static_cast<long>(std::ceil(limit_cycles * loop.reference_period_ps() / (poll_ns * 1e3)));
    for (long poll = 0; poll < polls; ++poll) {
        loop.advance(poll_ns);
        if (loop.locked())
            return (loop.lock_time_ps() - start) * 1e-6;
        Status status(loop.read(reg_status));
        if (status.failed)
            throw ScenarioError("calibration failed at N = " + std::to_string(n) + ", "
                                + celsius(loop.ring().temperature()) + " C, after "
                                + number((loop.time_ps() - start) * 1e-6, 2) + " us");
    }
    Status status(loop.read(reg_status));
    throw ScenarioError("no lock at N = " + std::to_string(n) + ", " + celsius(loop.ring().temperature())
                        + " C within " + std::to_string(limit_cycles) + " reference cycles (sequencer state "
                        + std::to_string(status.state) + ", band " + std::to_string(loop.outputs().band)
                        + ", medium " + std::to_string(loop.outputs().medium) + ", fine "
                        + std::to_string(loop.outputs().fine) + ")");
}

// COLD START
// At every temperature point of the parameter file; the worst is lock_us.

void run_cold(const Params& params, const ControlFactory& control, int n, std::ostream& out)
{
    if (n < 14 || n > 18)
        throw ScenarioError("cold: N must be 14 to 18, got " + std::to_string(n));

    double worst = 0.0;
    for (const TemperaturePoint& point : params.points) {
        Loop loop(params, control());
        loop.set_temperature(point.celsius);
        double lock_us = lock_from_cold(loop, n, cold_limit_cycles);
        worst = std::max(worst, lock_us);

        const ControlOutputs& codes = loop.outputs();
        print(out, "lock_us." + celsius(point.celsius), lock_us, 3);
        print(out, "codes." + celsius(point.celsius), std::to_string(codes.band) + " " + std::to_string(codes.medium)
                                                          + " " + std::to_string(codes.fine));
        print(out, "dcdl." + celsius(point.celsius), std::to_string(codes.coarse) + " " + std::to_string(codes.dcdl_fine));
    }
    print(out, "lock_us", worst, 3);
}

// TRACKING BANDWIDTH
// The DCDL code that stores T0 dithers between the two codes around it, so T1 decisions
// alternate, and the loop does not move, while T1 lies between them. Each step of the ring
// period therefore spans that dead zone and four fine steps more, alternately up and down,
// and is held until the loop has settled. The error is taken against the settled value,
// scaled by its first sample, and averaged over the steps so that the limit cycle cancels.
// Such a step runs the sign sum past the default loss threshold, and the acquisition gears
// would then take over, so the threshold is raised through lockcfg for this run.

void run_bandwidth(const Params& params, const ControlFactory& control, std::ostream& out)
{
    const int n = typical_count;
    const int steps = 16;
    const double hold_ns = 8000.0;
    const double settled_ns = 1000.0;
    const double smallest_error_ps = 0.25;

    Loop loop = locked_loop(params, control, 27.0, n);
    uint16_t lock_config = loop.read(reg_lockcfg);
    loop.write(reg_lockcfg, static_cast<uint16_t>((lock_config & 0x7f) | 127 << 7));
    loop.advance(tracking_settle_ns);
    double step_t1t0_ps = loop.ring().point().dcdl_fine_ps + 4 * n * loop.ring().fine_step();

    std::vector<std::pair<double, double>> samples;   // time, T1 - T0 of compared T1 cycles
    loop.on_cycle = [&samples](const Cycle& cycle) {
        if (cycle.compared && cycle.arm_t1)
            samples.emplace_back(cycle.time_ps, cycle.t1_t0_ps());
    };

    long first_decisions = loop.t1_decisions();
    double first_time = loop.time_ps();
    std::vector<std::vector<double>> responses;

    loop.advance(hold_ns);
    for (int index = 0; index < steps; ++index) {
        size_t first = samples.size();
        loop.ring().set_offset(index % 2 == 0 ? step_t1t0_ps / n : 0.0);
        loop.advance(hold_ns);
        if (samples.size() < first + 2)
            throw ScenarioError("bandwidth: no T1 comparisons after step " + std::to_string(index));

        double settled = 0.0;
        int count = 0;
        for (size_t sample = first; sample < samples.size(); ++sample)
            if (samples[sample].first >= loop.time_ps() - settled_ns * 1e3) {
                settled += samples[sample].second;
                ++count;
            }
        settled /= count;

        double initial = samples[first].second - settled;
        if (std::fabs(initial) < smallest_error_ps)
            continue;
        std::vector<double> response;
        for (size_t sample = first; sample < samples.size(); ++sample)
            response.push_back((samples[sample].second - settled) / initial);
        responses.push_back(response);
    }
    if (responses.empty())
        throw ScenarioError("bandwidth: no step left the dead zone of the comparator");

    size_t length = responses.front().size();
    for (const auto& response : responses)
        length = std::min(length, response.size());
    std::vector<double> average(length, 0.0);
    for (const auto& response : responses)
        for (size_t sample = 0; sample < length; ++sample)
            average[sample] += response[sample] / responses.size();

    double rate_hz = (loop.t1_decisions() - first_decisions) / ((loop.time_ps() - first_time) * 1e-12);
    double linear_hz = tracking_bandwidth_hz(params, loop, n, rate_hz);
    double step_hz = step_bandwidth_hz(average, 1.0, 1.0 / rate_hz, 3);

    print(out, "track_decision_rate_mhz", rate_hz * 1e-6, 3);
    print(out, "track_steps_used", std::to_string(responses.size()));
    print(out, "track_bw_linear_mhz", linear_hz * 1e-6);
    print(out, "track_bw_step_mhz", step_hz * 1e-6);
    print(out, "track_bw_mhz", std::max(linear_hz, step_hz) * 1e-6);
    print(out, "track_lock_losses", std::to_string(loop.lock_losses()));
}

// TEMPERATURE RAMP
// Lock at one end of the range, then to the other end and back in 2 ms, with the logic
// tracking throughout.

namespace {

struct RampFigures {
    double worst_ps = 0.0;             // largest |T1 - T0| of an injected cycle
    long lock_losses = 0;
    int sign_sum = 0;                  // largest magnitude in the lock detector's window while locked
    double first_loss_us = -1.0;       // from the start of the ramp, -1 without a loss
    long carries = 0;
    long dcdl_carries = 0;             // coarse DCDL code steps
    int medium_low = 0, medium_high = 0;
    int dcdl_fine_low = 0, dcdl_fine_high = 0;
    std::string dcdl_start, dcdl_turn, dcdl_end;
    bool locked_at_end = false;
};

std::string dcdl_code(const Loop& loop)
{
    return std::to_string(loop.outputs().coarse) + " " + std::to_string(loop.outputs().dcdl_fine);
}

// The DCDL's offset moved by a fraction of its fine step at every temperature, which moves
// where the stored T0 falls within a step.
Params shifted_dcdl(const Params& params, double steps)
{
    Params shifted = params;
    for (TemperaturePoint& point : shifted.points)
        point.dcdl_offset_ps += steps * point.dcdl_fine_ps;
    return shifted;
}

RampFigures ramp(const Params& unshifted, const ControlFactory& control, int n, double from_c, double to_c,
                 double shift_steps)
{
    const double ramp_ns = 2e6;
    const long ramp_steps = 40000;
    const double rest_ns = 2000.0;

    const Params params = shifted_dcdl(unshifted, shift_steps);
    Loop loop = locked_loop(params, control, from_c, n);

    RampFigures figures;
    figures.medium_low = figures.medium_high = loop.outputs().medium;
    figures.dcdl_fine_low = figures.dcdl_fine_high = loop.outputs().dcdl_fine;
    figures.dcdl_start = dcdl_code(loop);
    loop.on_cycle = [&figures](const Cycle& cycle) {
        if (cycle.inject)
            figures.worst_ps = std::max(figures.worst_ps, std::fabs(cycle.t1_t0_ps()));
    };
    long losses = loop.lock_losses();
    long carries = loop.carries();
    int coarse = loop.outputs().coarse;
    double start_ps = loop.time_ps();
    loop.on_clock = [&] {
        if (loop.locked())
            figures.sign_sum = std::max(figures.sign_sum, std::abs(loop.outputs().sign_sum));
        else if (figures.first_loss_us < 0.0)
            figures.first_loss_us = (loop.time_ps() - start_ps) * 1e-6;
    };

    loop.advance(rest_ns);
    for (long step = 1; step <= ramp_steps; ++step) {
        double fraction = 2.0 * step / ramp_steps;
        double out = fraction <= 1.0 ? fraction : 2.0 - fraction;
        loop.set_temperature(from_c + (to_c - from_c) * out);
        loop.advance(ramp_ns / ramp_steps);

        const ControlOutputs& codes = loop.outputs();
        figures.medium_low = std::min(figures.medium_low, codes.medium);
        figures.medium_high = std::max(figures.medium_high, codes.medium);
        figures.dcdl_fine_low = std::min(figures.dcdl_fine_low, codes.dcdl_fine);
        figures.dcdl_fine_high = std::max(figures.dcdl_fine_high, codes.dcdl_fine);
        figures.dcdl_carries += std::abs(codes.coarse - coarse);
        coarse = codes.coarse;
        if (step == ramp_steps / 2)
            figures.dcdl_turn = dcdl_code(loop);
    }
    loop.advance(rest_ns);

    figures.dcdl_end = dcdl_code(loop);
    figures.lock_losses = loop.lock_losses() - losses;
    figures.carries = loop.carries() - carries;
    figures.locked_at_end = loop.locked();
    return figures;
}

void print_losses(std::ostream& out, const std::string& prefix, const RampFigures& figures)
{
    print(out, prefix + "_lock_losses", std::to_string(figures.lock_losses));
    print(out, prefix + "_sign_sum", std::to_string(figures.sign_sum));
    print(out, prefix + "_first_loss_us", figures.first_loss_us < 0.0 ? "none" : number(figures.first_loss_us, 2));
}

void check_ramp(const std::string& scenario, int n, double shift_steps)
{
    if (n < 14 || n > 18)
        throw ScenarioError(scenario + ": N must be 14 to 18, got " + std::to_string(n));
    if (!(shift_steps >= 0.0 && shift_steps < 1.0))
        throw ScenarioError(scenario + ": the DCDL shift must be at least 0 and under one step, got "
                            + number(shift_steps));
}

}

void run_ramp(const Params& params, const ControlFactory& control, int n, double shift_steps, std::ostream& out)
{
    check_ramp("ramp", n, shift_steps);
    RampFigures figures = ramp(params, control, n, -40.0, 125.0, shift_steps);
    print(out, "ramp_t1t0_ps", figures.worst_ps);
    print_losses(out, "ramp", figures);
    print(out, "ramp_carries", std::to_string(figures.carries));
    print(out, "ramp_medium_range", std::to_string(figures.medium_low) + " " + std::to_string(figures.medium_high));
    print(out, "ramp_locked_at_end", std::to_string(figures.locked_at_end ? 1 : 0));
}

// The DCDL stores T0 at the temperature of the lock and must follow its own drift from
// there, so a start at the hot end moves its code the other way from a start at the cold end.
void run_ramp_hot(const Params& params, const ControlFactory& control, int n, double shift_steps, std::ostream& out)
{
    check_ramp("ramp_hot", n, shift_steps);
    RampFigures figures = ramp(params, control, n, 125.0, -40.0, shift_steps);
    print(out, "ramp_hot_t1t0_ps", figures.worst_ps);
    print_losses(out, "ramp_hot", figures);
    print(out, "ramp_hot_carries", std::to_string(figures.carries));
    print(out, "ramp_hot_dcdl_carries", std::to_string(figures.dcdl_carries));
    print(out, "ramp_hot_dcdl_start", figures.dcdl_start);
    print(out, "ramp_hot_dcdl_turn", figures.dcdl_turn);
    print(out, "ramp_hot_dcdl_end", figures.dcdl_end);
    print(out, "ramp_hot_dcdl_fine_range", std::to_string(figures.dcdl_fine_low) + " " + std::to_string(figures.dcdl_fine_high));
    print(out, "ramp_hot_locked_at_end", std::to_string(figures.locked_at_end ? 1 : 0));
}

// RANDOM JITTER ESTIMATE
// The model's edges carry no noise, so random jitter is estimated from the phase-noise
// parameters through the injection and tracking transfers, and stays an estimate. The
// bang-bang limit cycle and the DAC dither are deterministic and are added to it in power.
// At a steady temperature the codes of the noiseless loop stand still, so the limit cycle
// is recorded while the die warms at the rate of the temperature ramp, which makes the
// tracker step its codes.

void run_jitter(const Params& params, const ControlFactory& control, std::ostream& out)
{
    const int n = typical_count;
    const size_t cycles = 32768;
    const double start_c = 27.0;
    const double warming_c_per_ns = 165.0 / 1e6;

    Loop loop = locked_loop(params, control, start_c, n);
    loop.advance(tracking_settle_ns);

    std::vector<double> deviation;
    loop.on_cycle = [&deviation](const Cycle& cycle) { deviation.push_back(cycle.deviation_ps); };
    long first_decisions = loop.t1_decisions();
    long first_losses = loop.lock_losses();
    double first_time = loop.time_ps();
    double reference_s = loop.reference_period_ps() * 1e-12;
    long polls = static_cast<long>(2 * cycles * loop.reference_period_ps() / (poll_ns * 1e3));
    for (long poll = 0; poll < polls && deviation.size() < cycles; ++poll) {
        loop.set_temperature(start_c + warming_c_per_ns * (loop.time_ps() - first_time) * 1e-3);
        loop.advance(poll_ns);
    }
    if (deviation.size() < cycles)
        throw ScenarioError("jitter: only " + std::to_string(deviation.size()) + " count cycles in "
                            + std::to_string(2 * cycles) + " reference cycles");

    double rate_hz = (loop.t1_decisions() - first_decisions) / ((loop.time_ps() - first_time) * 1e-12);
    double bandwidth_hz = tracking_bandwidth_hz(params, loop, n, rate_hz);
    double reference_hz = 1.0 / reference_s;
    double carrier_hz = n * reference_hz;

    PhaseNoise free_ring = free_ring_noise(carrier_hz, params.ring_jitter_fs_per_cycle * 1e-3,
                                           params.ring_flicker_corner_hz);
    PhaseNoise ring = [&](double f) {
        return free_ring(f) * injection_ring_gain(f, reference_hz) * tracking_ring_gain(f, bandwidth_hz);
    };
    double floor = from_dbc(params.reference_floor_dbc);
    PhaseNoise reference = [&](double f) { return floor * injection_reference_gain(f, reference_hz); };

    double ring_ps = integrated_jitter_ps(ring, carrier_hz);
    double reference_ps = integrated_jitter_ps(reference, carrier_hz);
    // A period error e shifts the cycle's edges by (N - 1) e / 2 on average; one fine step
    // of quantisation leaves e uniform over the step.
    double dac_ps = (n - 1) / 2.0 * loop.ring().fine_step() / std::sqrt(12.0);
    double bangbang_ps = band_jitter_ps(deviation, reference_s);
    double total_ps = std::sqrt(ring_ps * ring_ps + reference_ps * reference_ps + dac_ps * dac_ps
                                + bangbang_ps * bangbang_ps);

    print(out, "jitter_ps", total_ps);
    print(out, "jitter_ring_ps", ring_ps);
    print(out, "jitter_reference_ps", reference_ps);
    print(out, "jitter_dac_ps", dac_ps);
    print(out, "jitter_bangbang_ps", bangbang_ps);
    print(out, "jitter_track_bw_mhz", bandwidth_hz * 1e-6);
    print(out, "jitter_record_c", celsius(start_c) + " " + number(loop.ring().temperature(), 1));
    print(out, "jitter_lock_losses", std::to_string(loop.lock_losses() - first_losses));
    print(out, "jitter_is_estimate", "1");
}

// REPLAY
// Starts from the given codes in manual mode, with the ring period offset so that the
// start's T1 - T0 is the one given, and lists T1 - T0 of every count cycle.

namespace {

struct ReplayStart {
    int n;
    int band;
    int medium;
    int fine;
    double t1t0_ps;
    double temperature_c;
    long cycles;
};

ReplayStart read_start(KeyFile& file)
{
    ReplayStart start;
    start.n = file.integer("n", 14, 18);
    start.band = file.integer("band", 0, bands - 1);
    start.medium = file.integer("medium", 0, 127);
    start.fine = file.integer("fine", 0, 63);
    start.t1t0_ps = file.number("t1t0_ps");
    start.temperature_c = file.number("temperature_c");
    start.cycles = file.integer("reference_cycles", 1, 1000000);
    return start;
}

// Injected, T1 = Tref - (N - 1) T - extra, so T1 - T0 = Tref - N T - extra.
double offset_ring(Loop& loop, const ReplayStart& start)
{
    loop.set_temperature(start.temperature_c);
    double target_ps = (loop.reference_period_ps() - start.t1t0_ps - loop.params().injection_extra_ps) / start.n;
    double offset_ps = target_ps - loop.ring().period_at(start.band, start.medium, start.fine);
    loop.ring().set_offset(offset_ps);
    return offset_ps;
}

// ctrl with manual set first, so that the code registers take the writes
void write_codes(Loop& loop, const ReplayStart& start, uint16_t ctrl)
{
    loop.write(reg_ctrl, ctrl);
    loop.write(reg_band, static_cast<uint16_t>(start.band | start.medium << 8));
    loop.write(reg_fine, static_cast<uint16_t>(start.fine));
}

void print_cycle(std::ostream& out, long index, double from_ps, const Cycle& cycle, const ControlOutputs& codes)
{
    print(out, "t1t0." + std::to_string(index),
          number((cycle.time_ps - from_ps) * 1e-3, 3) + " " + number(cycle.t1_t0_ps()) + " "
              + (cycle.compared ? "1" : "0") + " " + std::to_string(codes.medium) + " " + std::to_string(codes.fine));
}

long replay_polls(const Loop& loop, long cycles)
{
    return static_cast<long>(std::ceil((cycles + cold_limit_cycles) * loop.reference_period_ps() / (poll_ns * 1e3)));
}

void check_band(const std::string& scenario, const Loop& loop, const ReplayStart& start)
{
    if (loop.outputs().band != start.band)
        throw ScenarioError(scenario + ": the loop ran in band " + std::to_string(loop.outputs().band)
                            + ", not in band " + std::to_string(start.band) + " as given");
}

}

void run_replay(const Params& params, const ControlFactory& control, const std::string& path, std::ostream& out)
{
    KeyFile file(path);
    ReplayStart start = read_start(file);
    file.finish();

    Loop loop(params, control());
    double offset_ps = offset_ring(loop, start);
    write_codes(loop, start, ctrl_word(start.n, false, true));
    print(out, "replay_offset_ps", offset_ps);

    double from_ps = loop.time_ps();
    long listed = 0;
    loop.on_cycle = [&](const Cycle& cycle) {
        if (listed < start.cycles)
            print_cycle(out, listed++, from_ps, cycle, loop.outputs());
    };
    loop.write(reg_ctrl, ctrl_word(start.n, true, true));

    long polls = replay_polls(loop, start.cycles);
    for (long poll = 0; poll < polls && listed < start.cycles; ++poll)
        loop.advance(poll_ns);
    if (listed < start.cycles)
        throw ScenarioError("replay: only " + std::to_string(listed) + " of " + std::to_string(start.cycles)
                            + " count cycles within the limit");
    check_band("replay", loop, start);
    print(out, "replay_cycles", std::to_string(listed));
}

// WALK
// A replay that skips the DCDL search and the medium gear, as a short transistor run does.
// The manual start runs bias settle and phase alignment as the product does. The pull-in
// timer is cut to its given length on the first cycle of the pull-in, and on the first
// cycle of the DCDL search the acquisition is deposited in its place. The first cycle after
// the deposit then calibrates the DCDL, and the first T1 decision comes on the cycle after.

void run_walk(const Params& params, const ControlFactory& control, const std::string& path, std::ostream& out)
{
    KeyFile file(path);
    ReplayStart start = read_start(file);
    AcquisitionPreload preload;
    preload.medium = start.medium;
    preload.fine = start.fine;
    preload.coarse = file.integer("coarse", 0, 15);
    preload.dcdl_fine = file.integer("dcdl_fine", 0, 31);
    preload.gear = file.integer("gear", 1, 3);
    if (preload.gear == 2)
        throw InputError(file.where("gear") + ": expected 1 (single steps) or 3 (halving steps), got 2");
    preload.step = file.integer("step", 1, 16);
    int pull_in_cycles = file.integer("pull_in_cycles", 1, 16);
    int gear_override = file.integer("gear_override", 0, 2);
    file.finish();

    Loop loop(params, control());
    double offset_ps = offset_ring(loop, start);
    auto ctrl = static_cast<uint16_t>(ctrl_word(start.n, false, true) | gear_override << ctrl_gear_override_shift
                                      | ctrl_short_window);
    write_codes(loop, start, ctrl);
    print(out, "walk_offset_ps", offset_ps);

    double start_ps = loop.time_ps();
    bool pull_in_cut = false;
    bool deposited = false;
    double deposit_ps = 0.0;
    loop.on_clock = [&] {
        int state = loop.outputs().state;
        if (!pull_in_cut && state == state_pull_in) {
            loop.deposit([&](Control& logic) { logic.deposit_timer(pull_in_cycles - 1); });
            pull_in_cut = true;
        } else if (pull_in_cut && !deposited && state == state_dcdl) {
            loop.deposit([&](Control& logic) { logic.deposit_acquisition(preload); });
            deposited = true;
            deposit_ps = loop.time_ps();
            print(out, "walk_start_ns", number((deposit_ps - start_ps) * 1e-3, 3));
        }
    };

    long listed = 0;
    loop.on_cycle = [&](const Cycle& cycle) {
        if (deposited && listed < start.cycles)
            print_cycle(out, listed++, deposit_ps, cycle, loop.outputs());
    };
    loop.write(reg_ctrl, static_cast<uint16_t>(ctrl | ctrl_word(start.n, true, true)));

    long polls = replay_polls(loop, start.cycles);
    for (long poll = 0; poll < polls && listed < start.cycles; ++poll)
        loop.advance(poll_ns);
    if (!deposited)
        throw ScenarioError("walk: the sequencer never reached the DCDL search (state "
                            + std::to_string(loop.outputs().state) + ")");
    if (listed < start.cycles)
        throw ScenarioError("walk: only " + std::to_string(listed) + " of " + std::to_string(start.cycles)
                            + " count cycles within the limit");
    check_band("walk", loop, start);
    print(out, "walk_cycles", std::to_string(listed));
}

// WRITES
// The transistor loop bench's start, replayed: the same register writes at the same logic
// cycles, with the ring moved so that T1 - T0 at the start codes is the transistors' own.

void run_writes(const Params& params, const ControlFactory& control, const std::string& path, std::ostream& out)
{
    KeyFile file(path);
    ReplayStart start = read_start(file);
    int count = file.integer("writes", 1, 64);
    struct Write {
        long cycle;
        unsigned address;
        uint16_t data;
    };
    std::vector<Write> writes;
    for (int k = 0; k < count; ++k) {
        std::string key = "write." + std::to_string(k);
        std::vector<double> words = file.numbers(key, 3);
        for (double word : words)
            if (word < 0 || word != std::floor(word))
                throw InputError(file.where(key) + ": expected whole numbers 'cycle address data'");
        if (words[1] > 15 || words[2] > 0xffff || (!writes.empty() && words[0] <= writes.back().cycle))
            throw InputError(file.where(key) + ": out of range or out of order");
        writes.push_back({static_cast<long>(words[0]), static_cast<unsigned>(words[1]), static_cast<uint16_t>(words[2])});
    }
    file.finish();

    Loop loop(params, control());
    print(out, "writes_offset_ps", offset_ring(loop, start));

    long rises = 0;
    loop.on_clock = [&] { ++rises; };
    double from_ps = -1.0;
    long listed = 0;
    loop.on_cycle = [&](const Cycle& cycle) {
        if (from_ps >= 0 && listed < start.cycles)
            print_cycle(out, listed++, from_ps, cycle, loop.outputs());
    };

    double limit_ps = loop.reference_period_ps() * (writes.back().cycle + 8) * 2;
    for (const Write& write : writes) {
        while (rises < write.cycle && loop.time_ps() < limit_ps)
            loop.advance(1.0);
        if (rises < write.cycle)
            throw ScenarioError("writes: the logic clock stopped before cycle " + std::to_string(write.cycle));
        if (from_ps < 0 && write.address == reg_ctrl && (write.data & 1 << 6)) {
            from_ps = loop.time_ps();
            print(out, "writes_start_ns", number(from_ps * 1e-3, 3));
        }
        loop.write(write.address, write.data);
    }
    if (from_ps < 0)
        throw ScenarioError("writes: no write sets start");

    long polls = replay_polls(loop, start.cycles);
    for (long poll = 0; poll < polls && listed < start.cycles; ++poll)
        loop.advance(poll_ns);
    if (listed < start.cycles)
        throw ScenarioError("writes: only " + std::to_string(listed) + " of " + std::to_string(start.cycles)
                            + " count cycles within the limit");
    check_band("writes", loop, start);
    print(out, "writes_cycles", std::to_string(listed));
}

// COMMAND LINE

int run_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err,
                const ControlFactory& control)
{
    const std::string usage = "usage: rinft_model PARAMS cold N | bandwidth | ramp [N [SHIFT]] | ramp_hot N [SHIFT] | jitter | replay FILE | walk FILE | writes FILE";
    try {
        if (arguments.size() < 2)
            throw ScenarioError(usage);
        Params params = read_params(arguments[0]);
        const std::string& scenario = arguments[1];
        auto argument_count = [&](size_t count) {
            if (arguments.size() != 2 + count)
                throw ScenarioError(scenario + ": " + usage);
        };

        if (scenario == "cold") {
            argument_count(1);
            int n = static_cast<int>(parse_number(arguments[2], "cold: N"));
            if (std::to_string(n) != arguments[2])
                throw ScenarioError("cold: N must be a whole number, got '" + arguments[2] + "'");
            run_cold(params, control, n, out);
        } else if (scenario == "bandwidth") {
            argument_count(0);
            run_bandwidth(params, control, out);
        } else if (scenario == "ramp" || scenario == "ramp_hot") {
            // ramp [N [SHIFT]] and ramp_hot N [SHIFT], SHIFT in DCDL steps
            size_t given = arguments.size() - 2;
            if (given > 2 || (scenario == "ramp_hot" && given == 0))
                throw ScenarioError(scenario + ": " + usage);
            int n = typical_count;
            if (given >= 1) {
                n = static_cast<int>(parse_number(arguments[2], scenario + ": N"));
                if (std::to_string(n) != arguments[2])
                    throw ScenarioError(scenario + ": N must be a whole number, got '" + arguments[2] + "'");
            }
            double shift = given == 2 ? parse_number(arguments[3], scenario + ": SHIFT") : 0.0;
            if (scenario == "ramp")
                run_ramp(params, control, n, shift, out);
            else
                run_ramp_hot(params, control, n, shift, out);
        } else if (scenario == "jitter") {
            argument_count(0);
            run_jitter(params, control, out);
        } else if (scenario == "replay") {
            argument_count(1);
            run_replay(params, control, arguments[2], out);
        } else if (scenario == "walk") {
            argument_count(1);
            run_walk(params, control, arguments[2], out);
        } else if (scenario == "writes") {
            argument_count(1);
            run_writes(params, control, arguments[2], out);
        } else {
            throw ScenarioError("unknown scenario '" + scenario + "'; " + usage);
        }
    } catch (const std::exception& error) {
        out.flush();
        err << "rinft_model: " << error.what() << "\n";
        return 1;
    }
    return 0;
}

}

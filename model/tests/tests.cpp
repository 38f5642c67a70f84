#include "loop.hpp"
#include "noise.hpp"
#include "params.hpp"
#include "rinft_model.h"
#include "scenarios.hpp"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <random>
#include <sstream>

using namespace rinft;

namespace {

int passed = 0;
int failed = 0;
std::filesystem::path cases;
std::filesystem::path scratch;

// CHECKS

void check(const std::string& name, bool good, const std::string& detail = "")
{
    if (good) {
        ++passed;
        std::cout << "PASS " << name << "\n";
    } else {
        ++failed;
        std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << "\n";
    }
}

void near(const std::string& name, double value, double expected, double tolerance)
{
    std::ostringstream detail;
    detail.precision(12);
    detail << "got " << value << ", expected " << expected << " within " << tolerance;
    check(name, std::fabs(value - expected) <= tolerance, detail.str());
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

std::string sample_path()
{
    return (cases / "typical.params").string();
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

// A copy of the sample with one line replaced (or dropped when replacement is empty)
std::string edited_sample(const std::string& name, const std::string& line_start, const std::string& replacement)
{
    std::istringstream sample(read_text(sample_path()));
    std::string path = (scratch / name).string();
    std::ofstream file(path);
    for (std::string line; std::getline(sample, line);) {
        if (line.rfind(line_start, 0) == 0) {
            if (!replacement.empty())
                file << replacement << "\n";
        } else {
            file << line << "\n";
        }
    }
    return path;
}

std::string error_of_params(const std::string& path)
{
    try {
        read_params(path);
    } catch (const InputError& error) {
        return error.what();
    }
    return "";
}

// FIXED LOGIC
// Holds its outputs and records the held decision at every clk_ctl rise.
class FixedControl : public Control {
public:
    explicit FixedControl(const ControlOutputs& outputs, std::vector<int>* decisions = nullptr)
        : outputs_(outputs), decisions_(decisions)
    {
    }

    void evaluate(const ControlInputs& inputs) override
    {
        if (inputs.clk_ctl && !clock_) {
            ++clock_rises;
            if (decisions_)
                decisions_->push_back(inputs.early ? 1 : 0);
        }
        if (inputs.div_half && !divider_)
            ++divider_rises;
        clock_ = inputs.clk_ctl;
        divider_ = inputs.div_half;
    }

    const ControlOutputs& outputs() const override { return outputs_; }

    long clock_rises = 0;
    long divider_rises = 0;

private:
    ControlOutputs outputs_;
    std::vector<int>* decisions_;
    bool clock_ = false;
    bool divider_ = false;
};

ControlOutputs running_outputs(int band, int medium, int fine, bool inject)
{
    ControlOutputs outputs;
    outputs.en = true;
    outputs.band = band;
    outputs.medium = medium;
    outputs.fine = fine;
    outputs.m = 1;   // N = 16
    outputs.s = 0;
    outputs.load = false;
    outputs.inject = inject;
    return outputs;
}

// PARAMETERS

void test_params()
{
    Params params = read_params(sample_path());
    near("sample period of band 3 at 27 C", params.at(27).period_ps[3], 317.3, 1e-12);
    near("midway between -40 and 27 C", params.at(-6.5).period_ps[3], (311.6 + 317.3) / 2, 1e-9);
    near("midway between 27 and 125 C, medium step", params.at(76).medium_step_ps, (1.10 + 1.17) / 2, 1e-12);
    near("beyond 125 C the last segment goes on", params.at(223).fine_step_ps, 0.041 + (0.041 - 0.038), 1e-12);
    near("DCDL offset midway between -40 and 27 C", params.at(-6.5).dcdl_offset_ps,
         (params.points[0].dcdl_offset_ps + params.points[1].dcdl_offset_ps) / 2, 1e-9);
    check("DCDL fine step differs between -40 and 125 C", params.at(-40).dcdl_fine_ps != params.at(125).dcdl_fine_ps);

    std::string error = error_of_params((scratch / "absent.params").string());
    check("missing file fails naming it", contains(error, "absent.params") && contains(error, "cannot open"), error);

    error = error_of_params(edited_sample("no_key.params", "comparator_offset_ps", ""));
    check("missing key fails naming it", contains(error, "missing key 'comparator_offset_ps'"), error);

    error = error_of_params(edited_sample("no_temperature_key.params", "fine_step_ps.125", ""));
    check("missing temperature key fails naming it", contains(error, "missing key 'fine_step_ps.125'"), error);

    error = error_of_params(edited_sample("extra_key.params", "corner", "corner = tt\ndcdl_middle_ps = 4"));
    check("unknown key fails naming it", contains(error, "unknown key 'dcdl_middle_ps'"), error);

    error = error_of_params(edited_sample("garbled.params", "injection_extra_ps", "injection_extra_ps = 1.3x"));
    check("garbled number fails naming key and word",
          contains(error, "key 'injection_extra_ps'") && contains(error, "not a number: '1.3x'"), error);

    error = error_of_params(edited_sample("short.params", "period_ps.27", "period_ps.27 = 276.8 290.3 303.8"));
    check("seven bands short fails naming the key", contains(error, "key 'period_ps.27'") && contains(error, "8 values"),
          error);
}

// RING AND INJECTION

void test_free_ring()
{
    Params params = read_params(sample_path());
    for (double celsius : {27.0, 0.0}) {
        Loop loop(params, std::make_unique<FixedControl>(running_outputs(3, 64, 32, false)));
        loop.set_temperature(celsius);
        std::vector<Cycle> cycles;
        loop.on_cycle = [&cycles](const Cycle& cycle) { cycles.push_back(cycle); };
        loop.advance(200.0);

        double expected = params.at(celsius).period_ps[3];
        std::string label = " at " + std::to_string(static_cast<int>(celsius)) + " C";
        check("free ring closes count cycles" + label, cycles.size() >= 20, std::to_string(cycles.size()));
        if (cycles.size() < 20)
            continue;
        near("free ring period is the parameter period" + label, cycles.back().t1_ps, expected, 1e-9);
        near("free ring T1 - T0 is zero" + label, cycles.back().t1_t0_ps(), 0.0, 1e-9);
        near("count cycle is N periods" + label, cycles.back().time_ps - cycles[cycles.size() - 2].time_ps,
             16 * expected, 1e-6);
    }

    // A code step settles with the tail time constant
    Ring ring(params);
    ring.set_codes(0.0, 3, 64, 32);
    ring.period(10000.0);
    ring.set_codes(10000.0, 3, 65, 32);
    double settled = params.at(27).medium_step_ps;
    near("medium step after one time constant", ring.period(10000.0 + params.medium_settle_ns * 1e3) - 317.3,
         settled * (1 - std::exp(-1.0)), 1e-9);
}

// Far from balance the reference edge stays outside the select pulse, and e(N) lands on the
// pulse end when the reference is still low (ring fast) or on its start when it is already
// high (ring slow).
double pull_of_cycles(const Params& params, double start_t1t0_ps, std::vector<Cycle>& cycles)
{
    Loop loop(params, std::make_unique<FixedControl>(running_outputs(3, 64, 32, true)));
    double period = (params.reference_ps - start_t1t0_ps) / 16;
    loop.ring().set_offset(period - 317.3);
    loop.on_cycle = [&cycles](const Cycle& cycle) { cycles.push_back(cycle); };
    loop.advance(2000.0);
    return period;
}

void test_injection()
{
    Params params = read_params(sample_path());
    std::vector<Cycle> cycles;
    pull_of_cycles(params, 8.0, cycles);
    check("near balance the reference edge becomes e(N)", cycles.size() > 10 && cycles.back().injected);
    if (!cycles.empty())
        near("injected T1 - T0 is Tref - N T less the extra", cycles.back().t1_t0_ps(), 8.0 - params.injection_extra_ps,
             1e-6);

    for (double start : {100.0, -100.0}) {
        cycles.clear();
        double period = pull_of_cycles(params, start, cycles);
        bool outside = cycles.size() > 10;
        double worst = 0.0;
        // The ring gains about 23 ps a cycle on the pulse, so only the first cycles stay outside.
        for (size_t index = 2; index < 10 && index < cycles.size(); ++index) {
            outside = outside && !cycles[index].injected;
            worst = std::max(worst, std::fabs(cycles[index].t1_ps - period - (start > 0 ? 1 : -1) * period / 4));
        }
        std::string label = start > 0 ? " (ring fast)" : " (ring slow)";
        check("far from balance the reference stays outside" + label, outside);
        near("e(N) moves by T/4 towards the reference" + label, worst, 0.0, 1e-6);
    }
}

// At lock the halved prescaler output rises M/2 times a reference cycle, so freq_cmp counts
// W M in W logic cycles. Without the reference clk_ctl stops and div_half keeps running.
void test_clocks()
{
    Params params = read_params(sample_path());
    auto control = std::make_unique<FixedControl>(running_outputs(3, 64, 32, false));
    FixedControl& logic = *control;
    Loop loop(params, std::move(control));
    loop.ring().set_offset(params.reference_ps / 16 - 317.3);
    loop.advance(100.0);

    long divider = logic.divider_rises;
    long clock = logic.clock_rises;
    loop.advance(1280.0);
    near("div_half rises W M times in W logic cycles", logic.divider_rises - divider, 128 * 4, 1);
    near("clk_ctl rises once in two reference periods", logic.clock_rises - clock, 128, 1);

    loop.set_reference(false, params.reference_ps);
    loop.advance(10.0);
    divider = logic.divider_rises;
    clock = logic.clock_rises;
    loop.advance(1000.0);
    check("without the reference clk_ctl stops", logic.clock_rises == clock);
    near("without the reference div_half runs on", logic.divider_rises - divider, 400, 1);

    loop.set_reference(true, params.reference_ps);
    clock = logic.clock_rises;
    loop.advance(100.0);
    near("clk_ctl runs again with the reference", logic.clock_rises - clock, 10, 1);
}

void test_comparator()
{
    Params params = read_params(sample_path());
    double start_t1t0 = 8.0;
    double period = (params.reference_ps - start_t1t0) / 16;
    double t1 = period + start_t1t0 - params.injection_extra_ps;
    double t0 = period + params.injection_extra_ps;   // after the forced edge

    // DCDL = 20 + 8 x 35 + fine x 2.9 = 300 + 2.9 fine at 27 C
    auto decide = [&](bool arm_t1, int fine, double celsius = 27.0, int coarse = 8) {
        std::vector<int> decisions;
        ControlOutputs outputs = running_outputs(3, 64, 32, true);
        outputs.arm_t1 = arm_t1;
        outputs.coarse = coarse;
        outputs.dcdl_fine = fine;
        Loop loop(params, std::make_unique<FixedControl>(outputs, &decisions));
        loop.set_temperature(celsius);
        loop.ring().set_offset(period - loop.ring().period_at(3, 64, 32));
        loop.advance(3000.0);
        return decisions.empty() ? -1 : decisions.back();
    };

    int below_t1 = static_cast<int>(std::floor((t1 - params.comparator_offset_ps - 300) / 2.9));
    check("T1 longer than the DCDL is early", decide(true, below_t1) == 1);
    check("T1 shorter than the DCDL is late", decide(true, below_t1 + 1) == 0);
    int below_t0 = static_cast<int>(std::floor((t0 - 300) / 2.9));
    check("T0 longer than the DCDL is early", decide(false, below_t0) == 1);
    check("T0 shorter than the DCDL is late", decide(false, below_t0 + 1) == 0);

    // At 125 C the sample's DCDL is 21.42 + 37.485 coarse + 3.106 fine, 283.815 + 3.106 fine
    // at coarse 7, where the same T0 lies near fine 9.
    int hot_t0 = static_cast<int>(std::floor((t0 - 283.815) / 3.106));
    check("T0 longer than the hot DCDL is early", decide(false, hot_t0, 125.0, 7) == 1, std::to_string(hot_t0));
    check("T0 shorter than the hot DCDL is late", decide(false, hot_t0 + 1, 125.0, 7) == 0);
    check("the cold DCDL at the hot code is short of T0", decide(false, hot_t0 + 1, 27.0, 7) == 1);
}

// NOISE AND BANDWIDTH

void test_noise()
{
    double carrier = 3.2e9;
    double flat = integrated_jitter_ps([](double) { return 1e-10; }, carrier);
    near("flat -100 dBc/Hz integrates to its jitter", flat,
         std::sqrt(2 * 1e-10 * (40e6 - 1e4)) / (2 * pi * carrier) * 1e12, 1e-6 * flat);

    // L = L0 (f1 / f)^2 integrates to L0 f1^2 (1/a - 1/b)
    double slope = integrated_jitter_ps([](double f) { return 1e-9 * (1e6 / f) * (1e6 / f); }, carrier);
    near("-20 dB/decade profile integrates to its jitter", slope,
         std::sqrt(2 * 1e-9 * 1e12 * (1 / 1e4 - 1 / 40e6)) / (2 * pi * carrier) * 1e12, 1e-5 * slope);

    near("from_dbc", from_dbc(-150), 1e-15, 1e-24);

    // 100 fs a cycle at 3.2 GHz is about -95 dBc/Hz at 1 MHz
    PhaseNoise ring = free_ring_noise(carrier, 0.1, 0.0);
    near("white ring noise at 1 MHz", 10 * std::log10(ring(1e6)), 10 * std::log10(std::pow(carrier, 3) * 1e-26 / 1e12),
         1e-9);

    double reference = 200e6;
    near("injection highpass at low offset", injection_ring_gain(1e5, reference), std::pow(pi * 1e5 / reference, 2),
         1e-3 * std::pow(pi * 1e5 / reference, 2));
    near("injection passes the ring at the reference rate", injection_ring_gain(reference, reference), 1.0, 1e-9);
    near("injection lowpass for the reference", injection_reference_gain(1e3, reference), 1.0, 1e-6);
    near("tracking halves the ring at its bandwidth", tracking_ring_gain(5e5, 5e5), 0.5, 1e-12);

    // A sine of amplitude A has rms A / sqrt(2) in band and none outside it
    std::vector<double> inside, outside;
    double sample = 5e-9;
    for (int index = 0; index < 32768; ++index) {
        inside.push_back(0.3 * std::sin(2 * pi * 1e6 * index * sample));
        outside.push_back(0.3 * std::sin(2 * pi * 60e6 * index * sample));
    }
    near("band jitter of an in-band sine", band_jitter_ps(inside, sample), 0.3 / std::sqrt(2.0), 0.01);
    near("band jitter of a sine above 40 MHz", band_jitter_ps(outside, sample), 0.0, 0.01);

    std::vector<double> drift;
    for (int index = 0; index < 32768; ++index)
        drift.push_back(2.0 + 1e-4 * index);
    near("a steady drift is no jitter", band_jitter_ps(drift, sample), 0.0, 1e-9);
}

void test_bandwidth()
{
    // Linearised gain sqrt(2/pi)/sigma with a step of 0.02 ps at 50 MHz
    double expected = -std::log(1 - 0.02 * std::sqrt(2 / pi)) * 50e6 / (2 * pi);
    near("linearised bang-bang bandwidth", bang_bang_bandwidth_hz(0.02, 1.0, 50e6), expected, 1e-6 * expected);

    // Exponential of tau = 1 us sampled every 20 ns
    std::vector<double> decay;
    for (int index = 0; index < 500; ++index)
        decay.push_back(std::exp(-index * 20e-9 / 1e-6));
    near("step bandwidth of an exponential", step_bandwidth_hz(decay, 1.0, 20e-9, 3), 1 / (2 * pi * 1e-6),
         0.02 / (2 * pi * 1e-6));

    // A sign loop with Gaussian noise of 1 ps and 0.02 ps steps, from a 0.3 ps step, averaged
    std::mt19937 generator(7);
    std::normal_distribution<double> noise(0.0, 1.0);
    const int runs = 2000;
    const int length = 600;
    std::vector<double> mean(length, 0.0);
    for (int run = 0; run < runs; ++run) {
        double error = 0.3;
        for (int index = 0; index < length; ++index) {
            mean[index] += error / runs;
            error -= 0.02 * (error + noise(generator) > 0 ? 1 : -1);
        }
    }
    double simulated = step_bandwidth_hz(mean, 0.3, 1 / 50e6, 5);
    near("bang-bang loop of known gain has its bandwidth", simulated, expected, 0.15 * expected);
}

// COMMAND LINE AND C INTERFACE

struct Output {
    int status;
    std::string out;
    std::string err;
};

Output run_tool(const std::vector<std::string>& arguments)
{
    std::ostringstream out, err;
    int status = run_command(arguments, out, err);
    return {status, out.str(), err.str()};
}

std::map<std::string, std::vector<double>> printed(const std::string& text)
{
    std::map<std::string, std::vector<double>> figures;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string name, equals;
        words >> name >> equals;
        if (equals != "=")
            continue;
        for (double value; words >> value;)
            figures[name].push_back(value);
    }
    return figures;
}

// At lock the DCDL holds one of the two codes around the stored T0, which is the period
// after the forced edge, so its delay is within one fine step of it.
void check_cold_dcdl(const std::string& text)
{
    Params params = read_params(sample_path());
    auto figures = printed(text);
    std::vector<double> codes = figures["codes.27"];
    std::vector<double> dcdl = figures["dcdl.27"];
    check("cold prints dcdl.T a temperature point", figures.count("dcdl.-40") && figures.count("dcdl.125")
                                                        && dcdl.size() == 2 && codes.size() == 3, text);
    if (dcdl.size() != 2 || codes.size() != 3)
        return;
    check("dcdl.T is a coarse and a fine code", dcdl[0] >= 0 && dcdl[0] <= 15 && dcdl[1] >= 0 && dcdl[1] <= 31);

    Ring ring(params);
    ring.set_temperature(27.0);
    double t0 = ring.period_at(static_cast<int>(codes[0]), codes[1], codes[2]) + params.injection_extra_ps;
    TemperaturePoint point = params.at(27.0);
    double delay = point.dcdl_offset_ps + dcdl[0] * point.dcdl_coarse_ps + dcdl[1] * point.dcdl_fine_ps;
    near("DCDL delay at lock against the stored T0", delay, t0, point.dcdl_fine_ps);
}

void test_command()
{
    Output output = run_tool({(scratch / "absent.params").string(), "cold", "16"});
    check("command fails on a missing file", output.status != 0 && contains(output.err, "absent.params"), output.err);

    output = run_tool({edited_sample("garbled_cmd.params", "dcdl_fine_ps.27", "dcdl_fine_ps.27 = three"), "ramp"});
    check("command fails on a garbled number", output.status != 0 && contains(output.err, "dcdl_fine_ps.27"), output.err);

    output = run_tool({sample_path(), "warm", "16"});
    check("command fails on an unknown scenario", output.status != 0 && contains(output.err, "warm"), output.err);

    output = run_tool({sample_path(), "cold", "19"});
    check("cold fails for N outside 14 to 18", output.status != 0 && contains(output.err, "14 to 18"), output.err);

    output = run_tool({sample_path(), "cold", "16"});
    check("cold 16 on the sample prints lock_us", output.status == 0 && contains(output.out, "\nlock_us = "),
          output.out + output.err);
    check_cold_dcdl(output.out);

    // A code stored at 125 C must rise as the die cools, past the end of the fine range
    output = run_tool({sample_path(), "ramp_hot", "14"});
    auto hot = printed(output.out);
    check("ramp_hot 14 on the sample prints its figures", output.status == 0 && hot["ramp_hot_t1t0_ps"].size() == 1
              && hot["ramp_hot_dcdl_start"].size() == 2 && hot["ramp_hot_dcdl_turn"].size() == 2,
          output.out + output.err);
    if (hot["ramp_hot_dcdl_turn"].size() == 2 && hot["ramp_hot_dcdl_start"].size() == 2) {
        check("ramp_hot 14 carries the DCDL code", hot["ramp_hot_dcdl_carries"] == std::vector<double>{1}
                  && hot["ramp_hot_dcdl_turn"][0] == hot["ramp_hot_dcdl_start"][0] + 1, output.out);
        check("ramp_hot 14 holds T1 - T0 within 8 ps", hot["ramp_hot_t1t0_ps"][0] <= 8.0, output.out);
    }
    output = run_tool({sample_path(), "ramp_hot", "13"});
    check("ramp_hot fails for N outside 14 to 18", output.status != 0 && contains(output.err, "14 to 18"), output.err);
    output = run_tool({sample_path(), "ramp", "16", "1"});
    check("ramp fails for a DCDL shift of a whole step", output.status != 0 && contains(output.err, "under one step"),
          output.err);

    // The shifted ramp prints the losses of lock and the largest sign sum in the window
    output = run_tool({sample_path(), "ramp", "17", "0.5"});
    auto shifted = printed(output.out);
    check("ramp 17 0.5 on the sample prints its losses and sign sum", output.status == 0
              && shifted["ramp_lock_losses"].size() == 1 && shifted["ramp_sign_sum"].size() == 1
              && shifted["ramp_sign_sum"][0] >= 1 && shifted["ramp_sign_sum"][0] <= 64,
          output.out + output.err);

    // On the sample this ramp lost lock once, with a sign sum of 50, while the tracking gear
    // answered a one-sided run at 32 decisions a unit
    output = run_tool({sample_path(), "ramp", "14"});
    auto kept = printed(output.out);
    check("ramp 14 on the sample keeps lock", output.status == 0 && kept["ramp_lock_losses"] == std::vector<double>{0}
              && kept["ramp_sign_sum"].size() == 1 && kept["ramp_sign_sum"][0] <= 48,
          output.out + output.err);

    std::string fast = edited_sample("bands_too_fast.params", "period_ps.", "");
    {
        std::ofstream file(fast, std::ios::app);
        file << "period_ps.-40 = 150 152 154 156 158 160 162 164\n"
             << "period_ps.27 = 150 152 154 156 158 160 162 164\n"
             << "period_ps.125 = 150 152 154 156 158 160 162 164\n";
    }
    output = run_tool({fast, "cold", "16"});
    check("bands missing the target fail the calibration",
          output.status != 0 && contains(output.err, "calibration failed"), output.out + output.err);

    std::string replay = (scratch / "replay.txt").string();
    {
        std::ofstream file(replay);
        file << "n = 16\nband = 3\nmedium = 58\nfine = 24\nt1t0_ps = 8\ntemperature_c = 27\nreference_cycles = 40\n";
    }
    output = run_tool({sample_path(), "replay", replay});
    check("replay lists its cycles", output.status == 0 && contains(output.out, "t1t0.39 = ")
                                          && contains(output.out, "replay_cycles = 40"),
          output.err);

    std::ofstream(replay, std::ios::app) << "seed = 3\n";
    output = run_tool({sample_path(), "replay", replay});
    check("replay fails on an unknown key", output.status != 0 && contains(output.err, "unknown key 'seed'"),
          output.err);
}

// WALK
// T1 less the comparator's residual offset meets the stored T0, the period after the forced
// edge, at T1 - T0 = comparator_offset_ps + injection_extra_ps. That is the balance the walk
// must reach. The DCDL is preloaded with the code just below the stored T0 at coarse 8.

struct WalkCycle {
    double time_ns;
    double t1t0_ps;
    int medium;
    int fine;
};

struct Walk {
    Output output;
    double start_ns = -1.0;
    std::vector<WalkCycle> cycles;
};

double walk_balance_ps(const Params& params)
{
    return params.comparator_offset_ps + params.injection_extra_ps;
}

std::map<std::string, std::string> walk_keys(double t1t0_ps, int gear, int step)
{
    Params params = read_params(sample_path());
    double period = (params.reference_ps - t1t0_ps - params.injection_extra_ps) / 16;
    double t0 = period + params.injection_extra_ps;
    TemperaturePoint point = params.at(27.0);
    int coarse = 8;
    int fine = static_cast<int>(std::floor((t0 - point.dcdl_offset_ps - coarse * point.dcdl_coarse_ps)
                                           / point.dcdl_fine_ps));
    std::ostringstream t1t0;
    t1t0 << t1t0_ps;
    return {{"n", "16"}, {"band", "3"}, {"medium", "60"}, {"fine", "20"}, {"t1t0_ps", t1t0.str()},
            {"temperature_c", "27"}, {"reference_cycles", "80"}, {"coarse", std::to_string(coarse)},
            {"dcdl_fine", std::to_string(fine)}, {"gear", std::to_string(gear)}, {"step", std::to_string(step)},
            {"pull_in_cycles", "5"}, {"gear_override", "1"}};
}

Walk run_walk_file(const std::string& name, const std::map<std::string, std::string>& keys)
{
    std::string path = (scratch / name).string();
    {
        std::ofstream file(path);
        for (const auto& [key, value] : keys)
            file << key << " = " << value << "\n";
    }
    Walk walk;
    walk.output = run_tool({sample_path(), "walk", path});
    auto figures = printed(walk.output.out);
    if (figures["walk_start_ns"].size() == 1)
        walk.start_ns = figures["walk_start_ns"][0];
    for (size_t index = 0; figures.count("t1t0." + std::to_string(index)); ++index) {
        const std::vector<double>& row = figures["t1t0." + std::to_string(index)];
        if (row.size() == 5)
            walk.cycles.push_back({row[0], row[1], static_cast<int>(row[3]), static_cast<int>(row[4])});
    }
    return walk;
}

// Fine moves as (time of the first cycle with the new code, change, T1 - T0 of the cycle before)
struct Move {
    double time_ns;
    int change;
    double before_ps;
};

std::vector<Move> fine_moves(const Walk& walk)
{
    std::vector<Move> moves;
    for (size_t index = 1; index < walk.cycles.size(); ++index)
        if (walk.cycles[index].fine != walk.cycles[index - 1].fine)
            moves.push_back({walk.cycles[index].time_ns, walk.cycles[index].fine - walk.cycles[index - 1].fine,
                             walk.cycles[index - 1].t1t0_ps});
    return moves;
}

void test_walk()
{
    Params params = read_params(sample_path());
    double balance = walk_balance_ps(params);

    // The deposit reaches the ports at once
    Loop loop(params, make_rinft_ctrl());
    AcquisitionPreload preload{5, 9, 70, 41, 3, 4};
    loop.deposit([&](Control& logic) { logic.deposit_acquisition(preload); });
    const ControlOutputs& outputs = loop.outputs();
    check("deposited acquisition reaches the ports",
          outputs.state == 7 && outputs.coarse == 5 && outputs.dcdl_fine == 9 && outputs.medium == 70
              && outputs.fine == 41 && !outputs.arm_t1 && Status(loop.read(reg_status)).gear == 3,
          "state " + std::to_string(outputs.state) + " DCDL " + std::to_string(outputs.coarse) + " "
              + std::to_string(outputs.dcdl_fine) + " codes " + std::to_string(outputs.medium) + " "
              + std::to_string(outputs.fine));

    // dcdl.T is read from the ports; register 0x3 holds the same pair
    Loop locked(params, make_rinft_ctrl());
    lock_from_cold(locked, 16, 10000);
    uint16_t fine_register = locked.read(reg_fine);
    check("DCDL code of the ports is register 0x3 [14:6]",
          (fine_register >> 11 & 0xf) == locked.outputs().coarse && (fine_register >> 6 & 0x1f) == locked.outputs().dcdl_fine,
          "register " + std::to_string(fine_register));

    bool refused = false;
    try {
        FixedControl fixed(running_outputs(3, 64, 32, false));
        fixed.deposit_timer(3);
    } catch (const std::logic_error&) {
        refused = true;
    }
    check("a logic without deposits refuses them", refused);

    // From balance, single steps reverse on the first two decisions. The first decision lands
    // three logic cycles (30 ns) after the deposit: a calibration cycle, the T1 cycle, then the
    // tracker's step.
    Walk walk = run_walk_file("walk_balance.txt", walk_keys(balance, 1, 1));
    std::vector<Move> moves = fine_moves(walk);
    check("walk from balance lists its cycles", walk.output.status == 0 && walk.cycles.size() == 80
                                                    && contains(walk.output.out, "walk_cycles = 80"),
          walk.output.err);
    if (!walk.cycles.empty())
        near("walk starts at the given T1 - T0", walk.cycles.front().t1t0_ps, balance, 0.01);
    check("walk from balance dithers at once",
          moves.size() >= 2 && std::abs(moves[0].change) == 1 && moves[1].change == -moves[0].change,
          moves.empty() ? "no move" : "first moves " + std::to_string(moves[0].change));
    if (!moves.empty())
        near("first decision three logic cycles after the deposit", moves[0].time_ns, 32.5, 2.5);

    // From +8 ps the halving gear steps up by 4 and converges on balance. A step against the
    // sign of T1 - T0 is allowed only within one DCDL step of balance.
    walk = run_walk_file("walk_plus8.txt", walk_keys(8.0, 3, 4));
    moves = fine_moves(walk);
    check("walk from +8 ps lists its cycles", walk.output.status == 0 && walk.cycles.size() == 80, walk.output.err);
    if (walk.cycles.empty() || moves.size() < 4)
        check("walk from +8 ps moves", false, std::to_string(moves.size()) + " moves");
    else {
        near("walk from +8 ps starts at +8 ps", walk.cycles.front().t1t0_ps, 8.0, 0.01);
        check("walk from +8 ps steps up by 4 first", moves[0].change == 4 && moves[1].change == 4,
              std::to_string(moves[0].change) + " " + std::to_string(moves[1].change));
        int wrong = 0;
        for (const Move& move : moves)
            if (std::fabs(move.before_ps - balance) > params.at(27.0).dcdl_fine_ps && (move.change > 0) != (move.before_ps > balance))
                ++wrong;
        check("walk from +8 ps steps the right way", wrong == 0, std::to_string(wrong) + " wrong-signed");
        near("walk from +8 ps ends at balance", walk.cycles.back().t1t0_ps, balance, params.at(27.0).dcdl_fine_ps);
        check("walk from +8 ps ends in a single-step dither",
              std::abs(moves.back().change) == 1 && moves[moves.size() - 2].change == -moves.back().change);
        check("walk stays on the medium code", walk.cycles.back().medium == 60);
    }

    // The pull-in is cut to its given length: five more cycles of two reference periods
    auto longer = walk_keys(8.0, 3, 4);
    longer["pull_in_cycles"] = "10";
    Walk late = run_walk_file("walk_pull_in.txt", longer);
    near("pull-in of 10 cycles deposits 50 ns later than of 5", late.start_ns - walk.start_ns, 50.0, 1e-6);

    // Missing and out-of-range keys
    auto keys = walk_keys(8.0, 3, 4);
    keys.erase("gear_override");
    Output output = run_walk_file("walk_missing.txt", keys).output;
    check("walk fails on a missing key", output.status != 0 && contains(output.err, "missing key 'gear_override'"),
          output.err);

    keys = walk_keys(8.0, 3, 4);
    keys["dcdl_fine"] = "32";
    output = run_walk_file("walk_range.txt", keys).output;
    check("walk fails on dcdl_fine out of range", output.status != 0 && contains(output.err, "key 'dcdl_fine'")
                                                      && contains(output.err, "0 to 31"),
          output.err);

    keys = walk_keys(8.0, 3, 4);
    keys["gear"] = "2";
    output = run_walk_file("walk_gear.txt", keys).output;
    check("walk fails on the tracking gear", output.status != 0 && contains(output.err, "key 'gear'")
                                                 && contains(output.err, "1 (single steps) or 3"),
          output.err);
}

void test_c_interface()
{
    char error[256];
    rinft_model* model = rinft_model_open((scratch / "absent.params").c_str(), error, sizeof error);
    check("open fails on a missing file", model == nullptr && contains(error, "absent.params"), error);

    model = rinft_model_open(sample_path().c_str(), error, sizeof error);
    check("open reads the sample", model != nullptr, error);
    if (model == nullptr)
        return;

    rinft_model_write(model, reg_ctrl, ctrl_word(16, false));
    check("ctrl reads back enable and N", (rinft_model_read(model, reg_ctrl) & 0x3f) == (1 | 16 << 1));
    double before = rinft_model_time_ns(model);
    rinft_model_advance(model, 100.0);
    near("advance moves the time", rinft_model_time_ns(model) - before, 100.0, 1e-6);
    check("not locked before start", rinft_model_locked(model) == 0);
    rinft_model_close(model);
}

}

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << "usage: model_tests CASES [SCRATCH]\n";
        return 2;
    }
    cases = argv[1];
    scratch = argc > 2 ? std::filesystem::path(argv[2]) : std::filesystem::temp_directory_path();
    scratch /= "model_cases";
    std::filesystem::create_directories(scratch);

    test_params();
    test_free_ring();
    test_injection();
    test_clocks();
    test_comparator();
    test_noise();
    test_bandwidth();
    test_command();
    test_walk();
    test_c_interface();

    std::filesystem::remove_all(scratch);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

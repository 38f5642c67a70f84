#pragma once

#include "wave.hpp"

#include <optional>
#include <ostream>
#include <string>
#include <vector>

// A figure that cannot be formed from a valid input, such as a period from a single edge.
struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// PERIOD
struct PeriodResult {
    double period;
    int periods;
};

PeriodResult measure_period(const std::vector<double>& rising, double from, double to);

// REFERENCE CYCLES
struct ReferenceCycle {
    double opening_reference;   // reference edge injected at the start
    double reference;           // reference edge injected at the end
    std::size_t first;          // output rising edge index, injected at the start
    std::size_t last;           // output rising edge index, injected at the end
    int count;                  // output periods between the two
    bool compared;
    double t1;                  // valid when count is right
    double t0;
};

std::vector<bool> compared_edges(const Wave& wave, const std::vector<double>& clk,
                                 const std::vector<double>& reference, double vth);
double injection_delay(const std::vector<double>& out_rising, const std::vector<double>& reference);
std::vector<ReferenceCycle> reference_cycles(const std::vector<double>& out_rising,
                                             const std::vector<double>& reference,
                                             const std::vector<bool>& compared, int n, double start,
                                             double end);

// SELECT PULSE
const Pulse& pulse_for(const std::vector<Pulse>& pulses, double reference);
double cover_margin(const Pulse& pulse, double reference);
double end_margin(const Pulse& pulse, const std::vector<double>& ring_changes);

// DECISION TIMING
struct DecisionTiming {
    std::optional<double> setup;
    std::optional<double> hold;
};

DecisionTiming decision_timing(const std::vector<double>& early_changes,
                               const std::vector<double>& clk_rising);
std::optional<double> quiet_time(const std::vector<double>& arm_changes,
                                 const std::vector<double>& compared_references);

// SPUR
double spur_dbc(const std::vector<Pulse>& highs, double f0, double fref);

// COMMANDS
struct Figure {
    std::string name;
    double value;
    int decimals;
};

struct Report {
    std::vector<Figure> figures;
    std::vector<std::string> messages;
    bool incomplete = false;

    void add(const std::string& name, double value, int decimals = 4)
    {
        figures.push_back({name, value, decimals});
    }
    void missing(const std::string& name, const std::string& reason);
};

struct LoopOptions {
    int n = 0;
    int window = 0;
    double vth = 0.6;
    double from = 0;
    std::string gate;                    // judge every cycle after this column first rises
    std::vector<std::string> columns;    // listed at each reference edge by t1t0_listing
};

Report period_command(const Wave& wave, const std::string& signal, double from, double to,
                      double threshold);
Report loop_command(const Wave& wave, const LoopOptions& options);
void t1t0_listing(const Wave& wave, const LoopOptions& options, std::ostream& out);

// MODEL AGREEMENT
struct CodeCycle {
    double time_ns;     // from the start write
    double t1t0_ps;     // nan when the count was wrong
    int medium;
    int fine;
};

std::vector<CodeCycle> parse_transistor_listing(std::istream& in, const std::string& source, double start_ns);
std::vector<CodeCycle> parse_model_replay(std::istream& in, const std::string& source);
Report agree_command(const std::vector<CodeCycle>& transistor, const std::vector<CodeCycle>& model);

int run(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

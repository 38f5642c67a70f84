#pragma once

#include "control.hpp"
#include "loop.hpp"
#include "params.hpp"

#include <functional>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace rinft {

struct ScenarioError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

using ControlFactory = std::function<std::unique_ptr<Control>()>;

// REGISTERS
enum Register : unsigned { reg_ctrl = 0x0, reg_status = 0x1, reg_band = 0x2, reg_fine = 0x3, reg_lockcfg = 0x4,
                           reg_count = 0x5 };

uint16_t ctrl_word(int n, bool start, bool manual = false);

struct Status {
    bool locked, lock_lost, failed, reference_lost;
    int state, gear;
    explicit Status(uint16_t word);
};

// Lock from cold start through the registers: enable and N, then start. Returns the time
// from the enable write to the rise of the lock pin, or throws after limit_cycles
// reference cycles without lock.
double lock_from_cold(Loop& loop, int n, long limit_cycles);

// SCENARIOS
// Each prints `name = value` lines and throws ScenarioError when the loop fails.
void run_cold(const Params& params, const ControlFactory& control, int n, std::ostream& out);
void run_bandwidth(const Params& params, const ControlFactory& control, std::ostream& out);
// The ramps take N and the DCDL offset moved by SHIFT of its fine step, 0 <= SHIFT < 1.
void run_ramp(const Params& params, const ControlFactory& control, int n, double shift_steps, std::ostream& out);
void run_ramp_hot(const Params& params, const ControlFactory& control, int n, double shift_steps, std::ostream& out);
void run_jitter(const Params& params, const ControlFactory& control, std::ostream& out);
void run_replay(const Params& params, const ControlFactory& control, const std::string& path, std::ostream& out);
void run_walk(const Params& params, const ControlFactory& control, const std::string& path, std::ostream& out);
void run_writes(const Params& params, const ControlFactory& control, const std::string& path, std::ostream& out);

int run_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err,
                const ControlFactory& control = make_rinft_ctrl);

}

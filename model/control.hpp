#pragma once

#include <cstdint>
#include <memory>
#include <stdexcept>

namespace rinft {

struct ControlInputs {
    bool clk_ctl = false;
    bool rst_n = false;
    bool div_half = false;
    bool early = false;
    unsigned reg_addr = 0;
    uint16_t reg_wdata = 0;
    bool reg_we = false;
};

// Thermometer outputs are decoded to the count of units on.
struct ControlOutputs {
    bool en = false;
    int band = 0;
    int medium = 0;
    int fine = 0;
    int coarse = 0;
    int dcdl_fine = 0;
    bool arm_t1 = false;
    bool inject = false;
    bool load = true;
    int m = 1;
    int s = 0;
    bool locked = false;
    uint16_t reg_rdata = 0;
    int state = 0;             // sequencer state, as in status[7:4]
    int sign_sum = 0;          // ups less downs in the lock detector's window

    int prescaler_cycles() const { return 3 + m; }          // M
    int count() const { return 4 * prescaler_cycles() + s; } // N = 4M + S
};

// DCDL code and tracker as an acquisition is entered, in place of the DCDL search
struct AcquisitionPreload {
    int coarse = 0;
    int dcdl_fine = 0;
    int medium = 0;
    int fine = 0;
    int gear = 1;
    int step = 1;
};

// The control logic as the loop sees it: every input change is followed by evaluate().
class Control {
public:
    virtual ~Control() = default;
    virtual void evaluate(const ControlInputs& inputs) = 0;
    virtual const ControlOutputs& outputs() const = 0;

    // DEPOSITS
    // Flop values written between clock edges. They reach the outputs at the next evaluate().
    virtual void deposit_timer(int /*value*/) { refuse(); }
    virtual void deposit_acquisition(const AcquisitionPreload& /*preload*/) { refuse(); }

private:
    [[noreturn]] static void refuse() { throw std::logic_error("this control logic takes no deposits"); }
};

// The Verilated rinft_ctrl
std::unique_ptr<Control> make_rinft_ctrl();

}

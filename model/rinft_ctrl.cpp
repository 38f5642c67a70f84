#include "control.hpp"

#include "Vrinft_ctrl.h"
#include "Vrinft_ctrl___024root.h"
#include "verilated.h"

#include <bitset>

namespace rinft {

namespace {

template <typename Word>
int units_on(Word word)
{
    return static_cast<int>(std::bitset<64>(static_cast<uint64_t>(word)).count());
}

template <size_t Words>
int units_on(const VlWide<Words>& wide)
{
    int count = 0;
    for (size_t index = 0; index < Words; ++index)
        count += units_on(wide[index]);
    return count;
}

class VerilatedControl : public Control {
public:
    VerilatedControl() : context_(new VerilatedContext), logic_(new Vrinft_ctrl(context_.get(), "rinft_ctrl")) {}

    // The model's named scopes unregister from the thread's current context, which is the
    // context made last and may already be gone, so ours is made current first.
    ~VerilatedControl() override
    {
        Verilated::threadContextp(context_.get());
        logic_->final();
        logic_.reset();
    }

    void evaluate(const ControlInputs& inputs) override
    {
        logic_->clk_ctl = inputs.clk_ctl;
        logic_->rst_n = inputs.rst_n;
        logic_->div_half = inputs.div_half;
        logic_->early = inputs.early;
        logic_->reg_addr = inputs.reg_addr & 0xf;
        logic_->reg_wdata = inputs.reg_wdata;
        logic_->reg_we = inputs.reg_we;
        logic_->eval();

        outputs_.en = logic_->en;
        outputs_.band = logic_->band;
        outputs_.medium = units_on(logic_->medium_therm);
        outputs_.fine = units_on(logic_->fine_therm);
        outputs_.coarse = logic_->coarse;
        outputs_.dcdl_fine = units_on(logic_->dcdl_fine_therm);
        outputs_.arm_t1 = logic_->arm_t1;
        outputs_.inject = logic_->inject;
        outputs_.load = logic_->load;
        outputs_.m = logic_->m;
        outputs_.s = logic_->s;
        outputs_.locked = logic_->locked;
        outputs_.reg_rdata = logic_->reg_rdata;
        outputs_.state = logic_->rootp->rinft_ctrl__DOT__control__DOT__state;
        outputs_.sign_sum = 2 * logic_->rootp->rinft_ctrl__DOT__lock_detector__DOT__ups
                            - logic_->rootp->rinft_ctrl__DOT__lock_detector__DOT__filled;
    }

    // Names as Verilator flattens them, opened by rinft_ctrl.vlt
    void deposit_timer(int value) override
    {
        logic_->rootp->rinft_ctrl__DOT__control__DOT__timer = static_cast<uint8_t>(value);
    }

    // The sequencer enters the acquisition with the comparator past its search, on a
    // calibration cycle, and the tracker running from the given codes.
    void deposit_acquisition(const AcquisitionPreload& preload) override
    {
        auto* root = logic_->rootp;
        root->rinft_ctrl__DOT__control__DOT__state = acquisition_state;

        root->rinft_ctrl__DOT__comparator__DOT__start_q = 1;
        root->rinft_ctrl__DOT__comparator__DOT__searching = 0;
        root->rinft_ctrl__DOT__comparator__DOT__done = 1;
        root->rinft_ctrl__DOT__comparator__DOT__coarse = static_cast<uint8_t>(preload.coarse & 0xf);
        root->rinft_ctrl__DOT__comparator__DOT__fine = static_cast<uint8_t>(preload.dcdl_fine & 0x1f);
        root->rinft_ctrl__DOT__comparator__DOT__arm_t1 = 0;

        root->rinft_ctrl__DOT__track__DOT__running = 1;
        root->rinft_ctrl__DOT__track__DOT__medium_state = static_cast<uint8_t>(preload.medium & 0x7f);
        root->rinft_ctrl__DOT__track__DOT__fine_state = static_cast<uint8_t>(preload.fine & 0x3f);
        root->rinft_ctrl__DOT__track__DOT__gear = static_cast<uint8_t>(preload.gear & 0x3);
        root->rinft_ctrl__DOT__track__DOT__step = static_cast<uint8_t>(preload.step & 0x1f);
        root->rinft_ctrl__DOT__track__DOT__fraction = fraction_mid;
        root->rinft_ctrl__DOT__track__DOT__walk = 0;
        root->rinft_ctrl__DOT__track__DOT__have_last = 0;
        root->rinft_ctrl__DOT__track__DOT__settle_count = 0;
    }

    const ControlOutputs& outputs() const override { return outputs_; }

private:
    static constexpr uint8_t acquisition_state = 7;
    static constexpr uint8_t fraction_mid = 16;

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrinft_ctrl> logic_;
    ControlOutputs outputs_;
};

}

std::unique_ptr<Control> make_rinft_ctrl()
{
    return std::make_unique<VerilatedControl>();
}

}

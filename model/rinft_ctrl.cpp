#include "control.hpp"

#include "Vrinft_ctrl.h"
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

    ~VerilatedControl() override { logic_->final(); }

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
    }

    const ControlOutputs& outputs() const override { return outputs_; }

private:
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

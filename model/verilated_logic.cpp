#include "verilated_logic.h"

#include "Vlapel_top.h"
#include "verilated.h"

namespace lapel {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context_(std::make_unique<VerilatedContext>()) {
        context_->threads(1);
        top_ = std::make_unique<Vlapel_top>(context_.get(), "lapel_top");
        top_->dcc_cpi = 0;
        top_->dcc_crs = 0;
        top_->dcc_fine = 0;
        top_->dcc_cal = 0;
        top_->dcc_count = 0;
        top_->reg_write = 0;
        top_->reg_address = 0;
        top_->reg_write_data = 0;
        top_->ref_clk = 0;
        top_->div_clk = 0;
        top_->rst_n = 0;
        top_->eval();
    }

    ~VerilatedLogic() override { top_->final(); }

    void setReset(bool asserted) override { set(top_->rst_n, !asserted); }
    void setReference(bool level) override { set(top_->ref_clk, level); }
    void setDivider(bool level) override { set(top_->div_clk, level); }

    void setWrite(bool write, int address, int data) override {
        top_->reg_write = write;
        top_->reg_address = address & 0xf;
        top_->reg_write_data = data & 0xffff;
        top_->eval();
    }

    int readRegister(int address) override {
        top_->reg_address = address & 0xf;
        top_->eval();
        return top_->reg_read_data;
    }

    LogicOutputs outputs() const override {
        LogicOutputs result;
        result.pumpEnable = top_->pump_en;
        result.pumpHold = top_->pump_hold;
        result.lock = top_->lock;
        result.calFail = top_->cal_fail;
        result.band = top_->band;
        result.p = top_->p;
        return result;
    }

private:
    template <typename Port>
    void set(Port& port, bool level) {
        port = level;
        top_->eval();
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vlapel_top> top_;
};

}  // namespace

std::unique_ptr<Logic> makeVerilatedLogic() {
    return std::make_unique<VerilatedLogic>();
}

}  // namespace lapel

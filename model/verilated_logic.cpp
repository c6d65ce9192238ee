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

    // the address is put back, since a write may be waiting for its clock edge
    int readRegister(int address) override {
        const int held = top_->reg_address;
        top_->reg_address = address & 0xf;
        top_->eval();
        const int data = top_->reg_read_data;
        top_->reg_address = held;
        top_->eval();
        return data;
    }

    void setRestorer(const RestorerInputs& inputs) override {
        top_->dcc_cpi = inputs.cpi & 0xf;
        top_->dcc_crs = inputs.crs & 0xf;
        top_->dcc_fine = inputs.fine;
        top_->dcc_cal = inputs.cal;
        top_->dcc_count = inputs.count & 0x3;
        top_->eval();
    }

    RestorerOutputs restorer() const override {
        RestorerOutputs result;
        result.detect = top_->dcc_det;
        result.mux1 = top_->dcc_mux1_sel;
        result.mux2 = top_->dcc_mux2_sel;
        result.fineLoad = top_->dcc_fine_load;
        result.halfStep = top_->dcc_half_step;
        result.trim = top_->dcc_trim;
        result.outEnable = top_->dcc_out_en;
        result.ready = top_->dcc_ready;
        result.calFail = top_->dcc_cal_fail;
        return result;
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

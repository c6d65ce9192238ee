#pragma once

#include "simulator.h"

// logic with a fixed band and ratio, and the pump enabled unless told otherwise
class FixedLogic : public lapel::Logic {
public:
    FixedLogic(int band, int ratio, bool pumpEnable = true) {
        outputs_.band = band;
        outputs_.p = ratio - 16;
        outputs_.pumpEnable = pumpEnable;
        outputs_.pumpHold = false;
    }

    void setReset(bool) override {}
    void setReference(bool) override {}
    void setDivider(bool) override {}
    void setWrite(bool write, int address, int data) override {
        if (write)
            registers_[address & 0xf] = data;
    }
    int readRegister(int address) override { return registers_[address & 0xf]; }
    lapel::LogicOutputs outputs() const override { return outputs_; }

private:
    lapel::LogicOutputs outputs_;
    int registers_[16] = {};
};

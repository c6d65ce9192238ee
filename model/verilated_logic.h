#pragma once

#include "simulator.h"

#include <memory>

namespace lapel {

// lapel_top as Verilated, with the duty-cycle detector inputs tied low
std::unique_ptr<Logic> makeVerilatedLogic();

}  // namespace lapel

#pragma once

#include "simulator.h"

#include <memory>

namespace lapel {

// lapel_top as Verilated, with the duty-cycle detector inputs low until set
std::unique_ptr<Logic> makeVerilatedLogic();

}  // namespace lapel

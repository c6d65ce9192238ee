#include "harness.h"

#include "parameters.h"

const harness::Suite harness::suite{"model_tests", "model", "lapel_model", [](const std::exception& error) {
    return dynamic_cast<const lapel::ModelError*>(&error) != nullptr;
}};

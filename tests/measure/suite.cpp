#include "harness.h"

#include "waveform.h"

const harness::Suite harness::suite{"measure_tests", "measure", "lapel_measure", [](const std::exception& error) {
    return dynamic_cast<const lapel::MeasureError*>(&error) != nullptr;
}};

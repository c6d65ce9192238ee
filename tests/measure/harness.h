#pragma once

#include "../harness/harness.h"

#define MEASURE_TEST(name) HARNESS_TEST(name)

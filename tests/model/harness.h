#pragma once

#include "../harness/harness.h"

#define MODEL_TEST(name) HARNESS_TEST(name)

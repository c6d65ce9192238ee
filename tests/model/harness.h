#pragma once

#include <functional>
#include <string>
#include <vector>

namespace harness {

struct Case {
    std::string name;
    std::function<void()> run;
};

std::vector<Case>& registry();

struct Register {
    Register(const std::string& name, std::function<void()> run) { registry().push_back({name, std::move(run)}); }
};

struct Paths {
    std::string cases;
    std::string binary;
    std::string scratch;
};

const Paths& paths();
std::string caseFile(const std::string& name);
std::string scratchFile(const std::string& name);

void expect(bool condition, const std::string& what);
void expectNear(double actual, double expected, double tolerance, const std::string& what);
void expectThrows(const std::function<void()>& action, const std::string& fragment, const std::string& what);

}  // namespace harness

#define MODEL_TEST(name)                                                   \
    static void name();                                                    \
    static const harness::Register name##_register(#name, name);           \
    static void name()

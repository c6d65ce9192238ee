#pragma once

#include <exception>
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

// each suite names itself, its cases folder, its binary and the error type that its code throws
struct Suite {
    const char* program;
    const char* cases;
    const char* binary;
    bool (*ownsError)(const std::exception& error);
};

extern const Suite suite;

struct Paths {
    std::string cases;
    std::string binary;
    std::string scratch;
};

const Paths& paths();
std::string caseFile(const std::string& name);
std::string scratchFile(const std::string& name);

struct Run {
    int status;
    std::vector<std::string> out;
    std::vector<std::string> err;
};

std::vector<std::string> lines(const std::string& path);
std::string quote(const std::string& text);
Run run(const std::string& arguments);
std::string describe(const Run& result);

void expect(bool condition, const std::string& what);
void expectNear(double actual, double expected, double tolerance, const std::string& what);
void expectThrows(const std::function<void()>& action, const std::string& fragment, const std::string& what);

}  // namespace harness

#define HARNESS_TEST(name)                                                 \
    static void name();                                                    \
    static const harness::Register name##_register(#name, name);           \
    static void name()

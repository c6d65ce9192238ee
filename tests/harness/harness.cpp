#include "harness.h"

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace harness {

namespace {

struct Failure {
    std::string message;
};

Paths& mutablePaths() {
    static Paths instance;
    return instance;
}

std::string format(double value) {
    std::ostringstream out;
    out.precision(10);
    out << value;
    return out.str();
}

}  // namespace

std::vector<Case>& registry() {
    static std::vector<Case> cases;
    return cases;
}

const Paths& paths() {
    return mutablePaths();
}

std::string caseFile(const std::string& name) {
    return paths().cases + "/" + name;
}

std::string scratchFile(const std::string& name) {
    return paths().scratch + "/" + name;
}

std::vector<std::string> lines(const std::string& path) {
    std::vector<std::string> result;
    std::ifstream in(path);
    std::string line;
    while (std::getline(in, line))
        result.push_back(line);
    return result;
}

std::string quote(const std::string& text) {
    return "'" + text + "'";
}

Run run(const std::string& arguments) {
    expect(std::filesystem::exists(paths().binary), std::string("no ") + suite.binary + " at " + paths().binary);
    const std::string out = scratchFile("stdout.txt");
    const std::string err = scratchFile("stderr.txt");
    const std::string command = quote(paths().binary) + " " + arguments + " >" + quote(out) + " 2>" + quote(err);
    const int raw = std::system(command.c_str());
    return {WIFEXITED(raw) ? WEXITSTATUS(raw) : -1, lines(out), lines(err)};
}

std::string describe(const Run& result) {
    std::string text = "exit " + std::to_string(result.status);
    for (const std::string& line : result.err)
        text += ", stderr '" + line + "'";
    return text;
}

void expect(bool condition, const std::string& what) {
    if (!condition)
        throw Failure{what};
}

void expectNear(double actual, double expected, double tolerance, const std::string& what) {
    if (!(std::abs(actual - expected) <= tolerance))
        throw Failure{what + " is " + format(actual) + ", expected " + format(expected) + " within " +
                      format(tolerance)};
}

void expectThrows(const std::function<void()>& action, const std::string& fragment, const std::string& what) {
    try {
        action();
    } catch (const std::exception& error) {
        if (!suite.ownsError(error))
            throw;
        const std::string message = error.what();
        if (message.find(fragment) == std::string::npos)
            throw Failure{what + " failed with '" + message + "', expected a message containing '" + fragment + "'"};
        if (message.find('\n') != std::string::npos)
            throw Failure{what + " failed with a message of more than one line"};
        return;
    }
    throw Failure{what + " did not fail"};
}

}  // namespace harness

int main(int argc, char** argv) {
    namespace fs = std::filesystem;
    if (argc != 2) {
        std::fprintf(stderr, "usage: %s CASES_DIRECTORY\n", harness::suite.program);
        return 2;
    }

    harness::Paths& paths = harness::mutablePaths();
    paths.cases = std::string(argv[1]) + "/" + harness::suite.cases;
    paths.binary = (fs::path(argv[0]).parent_path() / harness::suite.binary).string();

    std::string pattern = (fs::temp_directory_path() / (std::string(harness::suite.program) + ".XXXXXX")).string();
    if (mkdtemp(pattern.data()) == nullptr) {
        std::fprintf(stderr, "%s: cannot make a scratch directory\n", harness::suite.program);
        return 2;
    }
    paths.scratch = pattern;

    int passed = 0;
    int failed = 0;
    for (const harness::Case& test : harness::registry()) {
        std::string failure;
        try {
            test.run();
        } catch (const harness::Failure& error) {
            failure = error.message;
        } catch (const std::exception& error) {
            failure = std::string("unexpected error: ") + error.what();
        }
        if (failure.empty()) {
            ++passed;
            std::printf("pass  %s\n", test.name.c_str());
        } else {
            ++failed;
            std::printf("FAIL  %s: %s\n", test.name.c_str(), failure.c_str());
        }
    }

    std::error_code ignored;
    fs::remove_all(paths.scratch, ignored);
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}

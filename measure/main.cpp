#include "measures.h"
#include "stress.h"
#include "waveform.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

using namespace lapel;

namespace {

const char* const usage =
    "usage: lapel_measure COMMAND FILE ...\n"
    "  duty   FILE SIG --level V [--from T] [--to T]\n"
    "  period FILE SIG --level V [--from T] [--to T]\n"
    "  lock   FILE OSC REF --ratio N --level V --from T [--to T] [--osc-phase]\n"
    "  counts FILE OSC DIV --p COL0,COL1,COL2,COL3 [--base 16] [--latency 0] --level V --from T [--to T]"
    " [--cycles 10]\n"
    "  step   FILE A B --level V --at T [--from T] [--to T]\n"
    "  delta  FILE SIG --from T0 --to T1 --span S\n"
    "  tone   FILE SIG --freq F --from T0 --to T1\n"
    "  stress FILE... --cells CELL_FILE,... --instance LINE [--instance LINE]...\n"
    "  agreement FILE PHASE REF --ratio N --level V --from T [--to T] --model FILE [--settled 64]\n";

using Figures = std::vector<std::pair<std::string, double>>;

// figures, then lines of text that hold no "="
struct Report {
    Figures figures;
    std::vector<std::string> notes;
};

using Command = Report (*)(const std::vector<std::string>&);

std::vector<std::string> names(const std::string& option, const std::string& value) {
    std::vector<std::string> items;
    std::size_t start = 0;
    while (true) {
        const std::size_t comma = value.find(',', start);
        items.push_back(value.substr(start, comma - start));
        if (items.back().empty())
            throw MeasureError("option " + option + " has an empty name in '" + value + "'");
        if (comma == std::string::npos)
            return items;
        start = comma + 1;
    }
}

class Arguments {
public:
    Arguments(const std::vector<std::string>& words, std::size_t signals, const std::set<std::string>& allowed,
              const std::set<std::string>& flags = {}) {
        for (std::size_t index = 0; index < words.size(); ++index) {
            const std::string& word = words[index];
            if (word.rfind("--", 0) != 0) {
                positional_.push_back(word);
                continue;
            }
            if (flags.count(word) != 0) {
                if (!options_.emplace(word, "").second)
                    throw MeasureError("option " + word + " given twice");
                continue;
            }
            if (allowed.count(word) == 0)
                throw MeasureError("unknown option " + word);
            if (index + 1 == words.size())
                throw MeasureError("option " + word + " needs a value");
            if (!options_.emplace(word, words[index + 1]).second)
                throw MeasureError("option " + word + " given twice");
            ++index;
        }
        if (positional_.size() != signals + 1)
            throw MeasureError("expected a file and " + std::to_string(signals) + " signal name" +
                               (signals == 1 ? "" : "s") + ", got " + std::to_string(positional_.size()) +
                               " names");
    }

    const std::string& file() const { return positional_.front(); }
    const std::string& signal(std::size_t index) const { return positional_.at(index + 1); }

    bool has(const std::string& option) const { return options_.count(option) != 0; }

    const std::string& text(const std::string& option) const {
        auto found = options_.find(option);
        if (found == options_.end())
            throw MeasureError("option " + option + " is required");
        return found->second;
    }

    double number(const std::string& option) const {
        const std::string& value = text(option);
        char* end = nullptr;
        const double result = std::strtod(value.c_str(), &end);
        if (value.empty() || end != value.c_str() + value.size() || !std::isfinite(result))
            throw MeasureError("option " + option + " needs a number, got '" + value + "'");
        return result;
    }

    double number(const std::string& option, double fallback) const {
        return has(option) ? number(option) : fallback;
    }

    int integer(const std::string& option, int fallback) const {
        if (!has(option))
            return fallback;
        const std::string& value = text(option);
        char* end = nullptr;
        const long result = std::strtol(value.c_str(), &end, 10);
        if (value.empty() || end != value.c_str() + value.size() || result < -1000000 || result > 1000000)
            throw MeasureError("option " + option + " needs an integer, got '" + value + "'");
        return static_cast<int>(result);
    }

    std::vector<std::string> list(const std::string& option) const { return names(option, text(option)); }

    Window window(const Waveform& wave) const {
        return checkWindow(wave, {number("--from", wave.start()), number("--to", wave.end())});
    }

private:
    std::vector<std::string> positional_;
    std::map<std::string, std::string> options_;
};

Figures duty(const std::vector<std::string>& words) {
    const Arguments args(words, 1, {"--level", "--from", "--to"});
    const double level = args.number("--level");
    const Waveform wave = readWaveform(args.file());
    const DutyResult result = measureDuty(wave, args.signal(0), level, args.window(wave));
    return {{"duty_pct", result.dutyPercent},
            {"duty_min_pct", result.dutyMinPercent},
            {"duty_max_pct", result.dutyMaxPercent},
            {"period_ps", result.periodPs},
            {"cycles", result.cycles}};
}

Figures period(const std::vector<std::string>& words) {
    const Arguments args(words, 1, {"--level", "--from", "--to"});
    const double level = args.number("--level");
    const Waveform wave = readWaveform(args.file());
    const PeriodResult result = measurePeriod(wave, args.signal(0), level, args.window(wave));
    return {{"period_ps", result.periodPs}, {"freq_ghz", result.frequencyGhz}, {"cycles", result.cycles}};
}

Figures lock(const std::vector<std::string>& words) {
    const Arguments args(words, 2, {"--ratio", "--level", "--from", "--to"}, {"--osc-phase"});
    const double ratio = args.number("--ratio");
    const double level = args.number("--level");
    args.number("--from");
    const Oscillator form = args.has("--osc-phase") ? Oscillator::Phase : Oscillator::Clock;
    const Waveform wave = readWaveform(args.file());
    const LockResult result =
        measureLock(wave, args.signal(0), args.signal(1), ratio, level, args.window(wave), form);
    return {{"lock_error_ps", result.errorPs},
            {"lock_rms_ps", result.rmsPs},
            {"lock_worst_ps", result.worstPs},
            {"ref_period_ps", result.refPeriodPs},
            {"osc_cycles", result.oscCycles}};
}

Figures counts(const std::vector<std::string>& words) {
    const Arguments args(words, 2, {"--p", "--base", "--latency", "--level", "--from", "--to", "--cycles"});
    CountSetup setup;
    setup.codeColumns = args.list("--p");
    setup.base = args.integer("--base", 16);
    setup.latency = args.integer("--latency", 0);
    setup.level = args.number("--level");
    setup.minimumCycles = args.integer("--cycles", 10);
    args.number("--from");
    const Waveform wave = readWaveform(args.file());
    setup.window = args.window(wave);
    const CountResult result = measureCounts(wave, args.signal(0), args.signal(1), setup);
    return {{"count_errors", result.errors},
            {"cycles_checked", result.checked},
            {"count_min", result.minimum},
            {"count_max", result.maximum}};
}

Figures step(const std::vector<std::string>& words) {
    const Arguments args(words, 2, {"--level", "--at", "--from", "--to"});
    const double level = args.number("--level");
    const double at = args.number("--at");
    const Waveform wave = readWaveform(args.file());
    const StepResult result = measureStep(wave, args.signal(0), args.signal(1), level, at, args.window(wave));
    return {{"step_ps", result.stepPs},
            {"step_sign", result.sign},
            {"phase_before_ps", result.phaseBeforePs},
            {"phase_after_ps", result.phaseAfterPs}};
}

Figures delta(const std::vector<std::string>& words) {
    const Arguments args(words, 1, {"--from", "--to", "--span"});
    const Window window{args.number("--from"), args.number("--to")};
    const double span = args.number("--span");
    const Waveform wave = readWaveform(args.file());
    return {{"delta_v", measureDelta(wave, args.signal(0), window, span)}};
}

Figures tone(const std::vector<std::string>& words) {
    const Arguments args(words, 1, {"--freq", "--from", "--to"});
    const double frequency = args.number("--freq");
    args.number("--from");
    args.number("--to");
    const Waveform wave = readWaveform(args.file());
    return {{"tone_v", measureTone(wave, args.signal(0), frequency, args.window(wave))}};
}

Figures agreement(const std::vector<std::string>& words) {
    const Arguments args(words, 2, {"--ratio", "--level", "--from", "--to", "--model", "--settled"});
    const double ratio = args.number("--ratio");
    const double level = args.number("--level");
    const int settled = args.integer("--settled", 64);
    args.number("--from");
    const std::vector<PhasePoint> model = readTrajectory(args.text("--model"));
    const Waveform wave = readWaveform(args.file());
    const std::vector<PhasePoint> reference =
        phaseTrajectory(wave, args.signal(0), args.signal(1), ratio, level, args.window(wave));
    const AgreementResult result = measureAgreement(reference, model, settled);
    return {{"model_error_pct", result.errorPct}, {"worst_at_s", result.worstTime}, {"points", result.points},
            {"run_step_s", result.referenceStep}, {"model_step_s", result.modelStep}};
}

Report stress(const std::vector<std::string>& words) {
    std::vector<std::string> files;
    std::vector<std::string> cellFiles;
    std::vector<Instance> instances;
    for (std::size_t index = 0; index < words.size(); ++index) {
        const std::string& word = words[index];
        if (word.rfind("--", 0) != 0) {
            files.push_back(word);
            continue;
        }
        if (word != "--cells" && word != "--instance")
            throw MeasureError("unknown option " + word);
        if (index + 1 == words.size())
            throw MeasureError("option " + word + " needs a value");
        const std::string& value = words[++index];
        if (word == "--instance") {
            instances.push_back(parseInstance(value));
            continue;
        }
        if (!cellFiles.empty())
            throw MeasureError("option --cells given twice");
        cellFiles = names(word, value);
    }
    if (files.empty())
        throw MeasureError("expected at least one file");
    if (cellFiles.empty())
        throw MeasureError("option --cells is required");
    if (instances.empty())
        throw MeasureError("option --instance is required");

    CellLibrary library;
    for (const std::string& path : cellFiles)
        readCells(path, library);
    const std::vector<ProbedDevice> devices = probeDevices(library, instances);

    StressResult worst;
    std::string worstFile;
    for (const std::string& file : files) {
        const StressResult result = measureStress(readWaveform(file), devices);
        if (result.volts > worst.volts) {
            worst = result;
            worstFile = file;
        }
    }

    std::ostringstream note;
    note.precision(9);
    note << "stress_v set by " << worst.device << " (" << worst.model << ") from " << terminalName(worst.first)
         << " to " << terminalName(worst.second) << " at " << worst.time << " s in " << worstFile;
    return {{{"stress_v", worst.volts}}, {note.str()}};
}

template <Figures (*measure)(const std::vector<std::string>&)>
Report figuresOnly(const std::vector<std::string>& words) {
    return {measure(words), {}};
}

}  // namespace

int main(int argc, char** argv) {
    const std::map<std::string, Command> commands = {
        {"duty", figuresOnly<duty>}, {"period", figuresOnly<period>}, {"lock", figuresOnly<lock>},
        {"counts", figuresOnly<counts>}, {"step", figuresOnly<step>}, {"delta", figuresOnly<delta>},
        {"tone", figuresOnly<tone>}, {"stress", stress}, {"agreement", figuresOnly<agreement>}};

    if (argc == 2 && (std::string(argv[1]) == "--help" || std::string(argv[1]) == "-h")) {
        std::fputs(usage, stdout);
        return 0;
    }
    if (argc < 2) {
        std::fputs("lapel_measure: no command given (try --help)\n", stderr);
        return 2;
    }
    if (commands.count(argv[1]) == 0) {
        std::fprintf(stderr, "lapel_measure: unknown command '%s' (try --help)\n", argv[1]);
        return 2;
    }

    try {
        const Report report = commands.at(argv[1])(std::vector<std::string>(argv + 2, argv + argc));
        for (const auto& [name, value] : report.figures)
            std::printf("%s = %.9g\n", name.c_str(), value);
        for (const std::string& note : report.notes)
            std::printf("%s\n", note.c_str());
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lapel_measure: %s\n", error.what());
        return 2;
    }
    return 0;
}

#include "figures.h"
#include "oscillator.h"
#include "parameters.h"
#include "verilated_logic.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <string>
#include <vector>

using namespace lapel;

namespace {

const char* const usage =
    "usage: lapel_model COMMAND PARAMS ...\n"
    "  figures PARAMS [--channel N]...\n"
    "  fit     PARAMS --band K --vctrl V\n"
    "  fit     PARAMS --target HZ\n"
    "  step    PARAMS --channel N --band K --vctrl V --phase-error S --stop T\n"
    "  transient PARAMS --channel N [--stop T]\n"
    "  noise   PARAMS --channel N\n"
    "  bands   PARAMS [--channel N]...\n"
    "  bands   PARAMS --target HZ...\n";

constexpr double transientStop = 40e-6;
constexpr std::size_t transientLines = 4000;

class Arguments {
public:
    Arguments(const std::vector<std::string>& words, const std::vector<std::string>& allowed) {
        for (std::size_t index = 0; index < words.size(); ++index) {
            const std::string& word = words[index];
            if (word.rfind("--", 0) != 0) {
                if (!file_.empty())
                    throw ModelError("unexpected argument '" + word + "'");
                file_ = word;
                continue;
            }
            bool known = false;
            for (const std::string& name : allowed)
                known = known || name == word;
            if (!known)
                throw ModelError("unknown option " + word);
            if (index + 1 == words.size())
                throw ModelError("option " + word + " needs a value");
            options_.emplace(word, words[++index]);
        }
        if (file_.empty())
            throw ModelError("no parameter file given");
    }

    const std::string& file() const { return file_; }
    bool has(const std::string& option) const { return options_.count(option) != 0; }

    std::vector<double> numbers(const std::string& option) const {
        std::vector<double> result;
        auto range = options_.equal_range(option);
        for (auto it = range.first; it != range.second; ++it)
            result.push_back(parse(option, it->second));
        return result;
    }

    double number(const std::string& option) const {
        const std::vector<double> values = numbers(option);
        if (values.empty())
            throw ModelError("option " + option + " is required");
        if (values.size() > 1)
            throw ModelError("option " + option + " given twice");
        return values.front();
    }

    int integer(const std::string& option) const {
        const double value = number(option);
        if (value != std::floor(value))
            throw ModelError("option " + option + " needs an integer");
        return int(value);
    }

private:
    static double parse(const std::string& option, const std::string& value) {
        char* end = nullptr;
        const double result = std::strtod(value.c_str(), &end);
        if (value.empty() || end != value.c_str() + value.size() || !std::isfinite(result))
            throw ModelError("option " + option + " needs a number, got '" + value + "'");
        return result;
    }

    std::string file_;
    std::multimap<std::string, std::string> options_;
};

void figures(const std::vector<std::string>& words) {
    const Arguments args(words, {"--channel"});
    const Parameters parameters = readParameters(args.file());
    std::vector<double> channels = args.numbers("--channel");
    if (channels.empty())
        channels = {24.96, 25.6, 26.24};
    printFigures(parameters, makeVerilatedLogic, channels, std::cout);
}

void fit(const std::vector<std::string>& words) {
    const Arguments args(words, {"--band", "--vctrl", "--target"});
    const Parameters parameters = readParameters(args.file(), Needed::Loop);
    if (args.has("--target")) {
        if (args.has("--band") || args.has("--vctrl"))
            throw ModelError("--target takes neither --band nor --vctrl");
        const double target = args.number("--target");
        const int band = nearestBand(parameters, target);
        const BandFit fit = fittedBand(parameters, band);
        if (!fit.reaches(target))
            throw ModelError("band " + std::to_string(band) + " does not reach the target");
        const double vlock = fit.voltageAt(target);
        std::printf("band %d\nvlock_v %.9g\ngain_hz_v %.9g\n", band, vlock, fit.gain(vlock));
        std::printf("f0 %.9g\nk1 %.9g\nk2 %.9g\nk3 %.9g\n", fit.f0, fit.k1, fit.k2, fit.k3);
        std::printf("vm %.9g\nvlo %.9g\nvhi %.9g\nflo %.9g\nslo %.9g\nfhi %.9g\nshi %.9g\n", fit.vm, fit.vlo, fit.vhi,
                    fit.flo, fit.slo, fit.fhi, fit.shi);
        return;
    }
    const BandFit fit = fittedBand(parameters, args.integer("--band"));
    const double vctrl = args.number("--vctrl");
    std::printf("frequency_hz = %.9g\ngain_hz_v = %.9g\n", fit.frequency(vctrl), fit.gain(vctrl));
}

void step(const std::vector<std::string>& words) {
    const Arguments args(words, {"--channel", "--band", "--vctrl", "--phase-error", "--stop"});
    const Parameters parameters = readParameters(args.file(), Needed::Loop);
    const Channel channel = Channel::nearest(args.number("--channel"));
    const int band = args.integer("--band");
    fittedBand(parameters, band);
    const double stop = args.number("--stop");
    if (!(stop > 0))
        throw ModelError("option --stop must be positive");
    const std::unique_ptr<Logic> logic = makeVerilatedLogic();
    const std::vector<StepPoint> points = stepResponse(parameters, *logic, channel, band, args.number("--vctrl"),
                                                       args.number("--phase-error"), stop);
    for (const StepPoint& point : points)
        std::printf("%.9e %.6e\n", point.time, point.error);
}

void transient(const std::vector<std::string>& words) {
    const Arguments args(words, {"--channel", "--stop"});
    const Parameters parameters = readParameters(args.file(), Needed::Loop);
    const Channel channel = Channel::nearest(args.number("--channel"));
    const double stop = args.has("--stop") ? args.number("--stop") : transientStop;
    if (!(stop > 0))
        throw ModelError("option --stop must be positive");
    const std::unique_ptr<Logic> logic = makeVerilatedLogic();
    const std::vector<TransientPoint> points = lockTransient(parameters, *logic, channel, stop);

    // every stride-th period, and every period at which the band or lock changes
    const std::size_t stride = (points.size() + transientLines - 1) / transientLines;
    std::printf("t_s vctrl_v band lock\n");
    for (std::size_t i = 0; i < points.size(); ++i) {
        const TransientPoint& point = points[i];
        const bool change = i > 0 && (point.band != points[i - 1].band || point.lock != points[i - 1].lock);
        if (i % stride == 0 || change || i + 1 == points.size())
            std::printf("%.6e %.6f %d %d\n", point.time, point.vctrl, point.band, point.lock ? 1 : 0);
    }
}

// bands to measure across the control window, from a file whose bands may hold vmid alone
void bands(const std::vector<std::string>& words) {
    const Arguments args(words, {"--channel", "--target"});
    const Parameters parameters = readParameters(args.file(), Needed::Loop);
    std::vector<int> result;
    if (args.has("--target")) {
        if (args.has("--channel"))
            throw ModelError("--target takes no --channel");
        for (double target : args.numbers("--target"))
            result.push_back(nearestBand(parameters, target));
        std::sort(result.begin(), result.end());
        result.erase(std::unique(result.begin(), result.end()), result.end());
    } else {
        std::vector<double> channels = args.numbers("--channel");
        if (channels.empty())
            channels = {24.96, 25.6, 26.24};
        result = lockingBands(parameters, makeVerilatedLogic, channels);
    }
    std::printf("bands");
    for (int band : result)
        std::printf(" %d", band);
    std::printf("\n");
}

void noise(const std::vector<std::string>& words) {
    const Arguments args(words, {"--channel"});
    const Parameters parameters = readParameters(args.file());
    const Channel channel = Channel::nearest(args.number("--channel"));
    const NoiseSpectrum spectrum = noiseSpectrum(parameters, makeVerilatedLogic, channel);

    // timing density to single-sideband phase noise, L = S_phi / 2
    const double radians = 2 * 3.14159265358979323846 * channel.ratio() * parameters.referenceHz;
    auto dbc = [radians](double density) {
        return 10 * std::log10(std::max(density * radians * radians / 2, 1e-30));
    };
    std::printf("offset_hz modulator pump resistors reference oscillator total\n");
    for (const NoisePoint& point : spectrum.points) {
        const JitterShares& density = point.density;
        std::printf("%.6e %.4f %.4f %.4f %.4f %.4f %.4f\n", point.hz, dbc(density.modulator), dbc(density.pump),
                    dbc(density.resistors), dbc(density.reference), dbc(density.oscillator), dbc(density.total()));
    }
}

}  // namespace

int main(int argc, char** argv) {
    const std::map<std::string, void (*)(const std::vector<std::string>&)> commands = {
        {"figures", figures}, {"fit", fit}, {"step", step}, {"transient", transient}, {"noise", noise},
        {"bands", bands}};

    if (argc == 2 && (std::string(argv[1]) == "--help" || std::string(argv[1]) == "-h")) {
        std::fputs(usage, stdout);
        return 0;
    }
    if (argc < 2) {
        std::fputs("lapel_model: no command given (try --help)\n", stderr);
        return 2;
    }
    if (commands.count(argv[1]) == 0) {
        std::fprintf(stderr, "lapel_model: unknown command '%s' (try --help)\n", argv[1]);
        return 2;
    }
    try {
        commands.at(argv[1])(std::vector<std::string>(argv + 2, argv + argc));
    } catch (const std::exception& error) {
        std::cout.flush();
        std::fprintf(stderr, "lapel_model: %s\n", error.what());
        return 2;
    }
    return 0;
}

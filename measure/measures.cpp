#include "measures.h"

#include "crossings.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace lapel {

namespace {

constexpr double picoseconds = 1e12;
constexpr double pi = 3.14159265358979323846;

std::string format(double value) {
    std::ostringstream out;
    out.precision(9);
    out << value;
    return out.str();
}

std::vector<double> enoughRising(const Waveform& wave, const std::string& signal, double level, Window window,
                                 std::size_t needed, const std::string& measure) {
    std::vector<double> edges = risingCrossings(wave, signal, level, window);
    if (edges.size() < needed)
        throw MeasureError("'" + signal + "' has " + std::to_string(edges.size()) + " rising crossings of " +
                           format(level) + " V in [" + format(window.from) + ", " + format(window.to) + "] s, " +
                           measure + " needs at least " + std::to_string(needed));
    return edges;
}

double meanPeriod(const std::vector<double>& edges) {
    return (edges.back() - edges.front()) / static_cast<double>(edges.size() - 1);
}

double nearest(const std::vector<double>& edges, double t) {
    auto upper = std::lower_bound(edges.begin(), edges.end(), t);
    if (upper == edges.begin())
        return *upper;
    if (upper == edges.end())
        return edges.back();
    auto lower = upper - 1;
    return (t - *lower <= *upper - t) ? *lower : *upper;
}

double trapezoid(const std::vector<double>& time, const std::vector<double>& value) {
    double sum = 0;
    for (std::size_t index = 1; index < time.size(); ++index)
        sum += 0.5 * (value[index] + value[index - 1]) * (time[index] - time[index - 1]);
    return sum;
}

int readCode(const Waveform& wave, const std::vector<std::string>& columns, double level, double t) {
    int code = 0;
    for (std::size_t bit = 0; bit < columns.size(); ++bit)
        if (valueAt(wave, columns[bit], t) > level)
            code |= 1 << bit;
    return code;
}

}  // namespace

DutyResult measureDuty(const Waveform& wave, const std::string& signal, double level, Window window) {
    window = checkWindow(wave, window);
    const std::vector<double> rising = enoughRising(wave, signal, level, window, 3, "duty");
    const std::vector<double> falling = fallingCrossings(wave, signal, level, window);

    std::vector<double> duties;
    for (std::size_t cycle = 0; cycle + 1 < rising.size(); ++cycle) {
        // crossings alternate, so exactly one falling crossing lies in each period
        const double fall = *std::upper_bound(falling.begin(), falling.end(), rising[cycle]);
        duties.push_back((fall - rising[cycle]) / (rising[cycle + 1] - rising[cycle]));
    }

    DutyResult result;
    double sum = 0;
    for (double duty : duties)
        sum += duty;
    result.dutyPercent = 100 * sum / static_cast<double>(duties.size());
    result.dutyMinPercent = 100 * *std::min_element(duties.begin(), duties.end());
    result.dutyMaxPercent = 100 * *std::max_element(duties.begin(), duties.end());
    result.periodPs = meanPeriod(rising) * picoseconds;
    result.cycles = static_cast<int>(duties.size());
    return result;
}

PeriodResult measurePeriod(const Waveform& wave, const std::string& signal, double level, Window window) {
    window = checkWindow(wave, window);
    const std::vector<double> rising = enoughRising(wave, signal, level, window, 2, "period");
    const double period = meanPeriod(rising);

    PeriodResult result;
    result.periodPs = period * picoseconds;
    result.frequencyGhz = 1e-9 / period;
    result.cycles = static_cast<int>(rising.size() - 1);
    return result;
}

LockResult measureLock(const Waveform& wave, const std::string& osc, const std::string& ref, double ratio,
                       double level, Window window, Oscillator form) {
    window = checkWindow(wave, window);
    if (!(ratio > 0))
        throw MeasureError("ratio " + format(ratio) + " must be positive");
    const std::vector<double> refEdges = enoughRising(wave, ref, level, window, 2, "lock");
    std::vector<double> oscEdges;
    if (form == Oscillator::Clock) {
        oscEdges = enoughRising(wave, osc, level, window, 2, "lock");
    } else {
        oscEdges = wholeCycles(wave, osc, window);
        if (oscEdges.size() < 2)
            throw MeasureError("phase '" + osc + "' passes " + std::to_string(oscEdges.size()) +
                               " whole cycles in [" + format(window.from) + ", " + format(window.to) +
                               "] s, lock needs at least 2");
    }
    const double refPeriod = meanPeriod(refEdges);
    const double period = refPeriod / ratio;
    const double count = static_cast<double>(oscEdges.size());

    // signed distance to the nearest edge of the ideal clock that has an edge at origin + phase
    const double origin = oscEdges.front();
    auto deviation = [&](double edge, double phase) {
        const double offset = edge - origin - phase;
        return offset - period * std::round(offset / period);
    };

    // start the ideal clock's phase at the circular mean, then move it until the deviations average zero
    double sine = 0;
    double cosine = 0;
    for (double edge : oscEdges) {
        sine += std::sin(2 * pi * (edge - origin) / period);
        cosine += std::cos(2 * pi * (edge - origin) / period);
    }
    double phase = period * std::atan2(sine, cosine) / (2 * pi);
    for (int pass = 0; pass < 100; ++pass) {
        double sum = 0;
        for (double edge : oscEdges)
            sum += deviation(edge, phase);
        const double shift = sum / count;
        phase += shift;
        if (std::fabs(shift) < 1e-12 * period)
            break;
    }

    std::vector<double> deviations;
    double mean = 0;
    for (double edge : oscEdges) {
        deviations.push_back(deviation(edge, phase));
        mean += deviations.back() / count;
    }

    double worst = 0;
    double squares = 0;
    for (double& value : deviations) {
        value -= mean;
        squares += value * value;
        if (std::fabs(value) > std::fabs(worst))
            worst = value;
    }

    LockResult result;
    result.worstPs = worst * picoseconds;
    result.errorPs = std::fabs(worst) * picoseconds;
    result.rmsPs = std::sqrt(squares / count) * picoseconds;
    result.refPeriodPs = refPeriod * picoseconds;
    result.oscCycles = static_cast<int>(oscEdges.size() - 1);
    return result;
}

CountResult measureCounts(const Waveform& wave, const std::string& osc, const std::string& div,
                          const CountSetup& setup) {
    const Window window = checkWindow(wave, setup.window);
    if (setup.latency < -1)
        throw MeasureError("latency " + std::to_string(setup.latency) + " must be -1 or more");
    if (setup.codeColumns.empty())
        throw MeasureError("no code columns given");
    for (const std::string& name : setup.codeColumns)
        wave.column(name);

    const std::vector<double> divEdges = risingCrossings(wave, div, setup.level, wave.record());
    const std::vector<double> oscEdges = risingCrossings(wave, osc, setup.level, wave.record());
    const std::size_t first = std::lower_bound(divEdges.begin(), divEdges.end(), window.from) - divEdges.begin();

    CountResult result{0, 0, 0, 0};
    for (std::size_t interval = first; interval + 1 < divEdges.size(); ++interval) {
        const double open = divEdges[interval];
        const double close = divEdges[interval + 1];
        if (close > window.to)
            break;
        if (setup.latency > 0 && interval < static_cast<std::size_t>(setup.latency))
            throw MeasureError("the first interval after " + format(window.from) + " s has no '" + div +
                               "' rising crossing " + std::to_string(setup.latency) +
                               " intervals before it to read the code at");

        const auto oscBegin = std::lower_bound(oscEdges.begin(), oscEdges.end(), open);
        const auto oscEnd = std::lower_bound(oscEdges.begin(), oscEdges.end(), close);
        const int count = static_cast<int>(oscEnd - oscBegin);
        const std::size_t codeEdge = interval + 1 - static_cast<std::size_t>(setup.latency + 1);
        const int code = readCode(wave, setup.codeColumns, setup.level, divEdges[codeEdge]);

        if (result.checked == 0) {
            result.minimum = count;
            result.maximum = count;
        }
        result.minimum = std::min(result.minimum, count);
        result.maximum = std::max(result.maximum, count);
        if (count != setup.base + code)
            ++result.errors;
        ++result.checked;
    }

    if (result.checked < setup.minimumCycles)
        throw MeasureError("'" + div + "' has " + std::to_string(result.checked) + " whole intervals in [" +
                           format(window.from) + ", " + format(window.to) + "] s, counts needs at least " +
                           std::to_string(setup.minimumCycles));
    return result;
}

StepResult measureStep(const Waveform& wave, const std::string& first, const std::string& second, double level,
                       double at, Window window) {
    window = checkWindow(wave, window);
    if (!(at > window.from && at < window.to))
        throw MeasureError("step time " + format(at) + " s is not inside the window [" + format(window.from) + ", " +
                           format(window.to) + "] s");
    const std::vector<double> firstEdges = enoughRising(wave, first, level, window, 1, "step");
    const std::vector<double> secondEdges = risingCrossings(wave, second, level, window);
    const auto split = std::lower_bound(secondEdges.begin(), secondEdges.end(), at);
    const std::vector<double> secondBefore(secondEdges.begin(), split);
    const std::vector<double> secondAfter(split, secondEdges.end());
    if (secondBefore.empty() || secondAfter.empty())
        throw MeasureError("'" + second + "' needs rising crossings of " + format(level) + " V both before and after " +
                           format(at) + " s, and has " + std::to_string(secondBefore.size()) + " before and " +
                           std::to_string(secondAfter.size()) + " after");

    auto meanPhase = [&](const std::vector<double>& edges) {
        double sum = 0;
        for (double edge : edges)
            sum += edge - nearest(firstEdges, edge);
        return sum / static_cast<double>(edges.size());
    };

    StepResult result;
    result.phaseBeforePs = meanPhase(secondBefore) * picoseconds;
    result.phaseAfterPs = meanPhase(secondAfter) * picoseconds;
    result.stepPs = result.phaseAfterPs - result.phaseBeforePs;

    // below a femtosecond the step is lost in the nine digits that wrdata prints
    if (std::fabs(result.stepPs) < 1e-3)
        throw MeasureError("no phase step seen at " + format(at) + " s (" + format(result.stepPs) + " ps)");
    result.sign = result.stepPs > 0 ? 1 : -1;
    return result;
}

double measureDelta(const Waveform& wave, const std::string& signal, Window window, double span) {
    if (!(span > 0))
        throw MeasureError("span " + format(span) + " s must be positive");
    checkWindow(wave, window);
    const Window opening = checkWindow(wave, {window.from, window.from + span});
    const Window closing = checkWindow(wave, {window.to - span, window.to});

    const Samples before = samplesIn(wave, signal, opening);
    const Samples after = samplesIn(wave, signal, closing);
    return trapezoid(after.time, after.value) / (closing.to - closing.from) -
           trapezoid(before.time, before.value) / (opening.to - opening.from);
}

double measureTone(const Waveform& wave, const std::string& signal, double frequency, Window window) {
    window = checkWindow(wave, window);
    if (!(frequency > 0))
        throw MeasureError("frequency " + format(frequency) + " Hz must be positive");
    const double periods = std::floor((window.to - window.from) * frequency + 1e-9);
    if (periods < 1)
        throw MeasureError("window [" + format(window.from) + ", " + format(window.to) +
                           "] s is shorter than one period of " + format(frequency) + " Hz");
    const Window whole{window.from, window.from + periods / frequency};
    const Samples samples = samplesIn(wave, signal, whole);

    if (static_cast<double>(samples.time.size() - 1) < 4 * periods)
        throw MeasureError("'" + signal + "' has " + std::to_string(samples.time.size()) +
                           " samples in the window, too few for " + format(periods) + " periods of " +
                           format(frequency) + " Hz");

    const std::size_t count = samples.time.size();
    double inPhase = 0;
    double quadrature = 0;
    for (std::size_t index = 0; index < count; ++index) {
        const double left = index > 0 ? samples.time[index] - samples.time[index - 1] : 0;
        const double right = index + 1 < count ? samples.time[index + 1] - samples.time[index] : 0;
        const double weight = 0.5 * (left + right);
        const double angle = 2 * pi * frequency * (samples.time[index] - whole.from);
        inPhase += weight * samples.value[index] * std::cos(angle);
        quadrature += weight * samples.value[index] * std::sin(angle);
    }
    return 2 * std::hypot(inPhase, quadrature) / (whole.to - whole.from);
}

std::vector<PhasePoint> phaseTrajectory(const Waveform& wave, const std::string& phase, const std::string& ref,
                                        double ratio, double level, Window window) {
    window = checkWindow(wave, window);
    if (!(ratio > 0))
        throw MeasureError("ratio " + format(ratio) + " must be positive");
    const std::vector<double> refEdges = enoughRising(wave, ref, level, window, 2, "trajectory");
    const double refPeriod = meanPeriod(refEdges);
    const double oscPeriod = refPeriod / ratio;
    const double start = valueAt(wave, phase, refEdges.front());

    std::vector<PhasePoint> points;
    for (std::size_t index = 0; index < refEdges.size(); ++index) {
        const double cycles = valueAt(wave, phase, refEdges[index]) - start - ratio * static_cast<double>(index);
        points.push_back({refEdges[index] - window.from, cycles * oscPeriod});
    }
    return points;
}

std::vector<PhasePoint> parseTrajectory(std::istream& in, const std::string& source) {
    std::vector<PhasePoint> points;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream fields(line);
        std::string first;
        if (!(fields >> first))
            continue;
        fields.clear();
        fields.seekg(0);
        double time = 0;
        double error = 0;
        std::string extra;
        if (!(fields >> time >> error) || (fields >> extra) || !std::isfinite(time) || !std::isfinite(error))
            throw MeasureError(source + ":" + std::to_string(number) + ": expected two numbers, time and error");
        if (!points.empty() && !(time > points.back().time))
            throw MeasureError(source + ":" + std::to_string(number) + ": time " + format(time) +
                               " s does not follow " + format(points.back().time) + " s");
        points.push_back({time, error});
    }
    if (points.size() < 2)
        throw MeasureError(source + " holds " + std::to_string(points.size()) + " points, a trajectory needs 2");
    return points;
}

std::vector<PhasePoint> readTrajectory(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        throw MeasureError("cannot read " + path);
    return parseTrajectory(in, path);
}

AgreementResult measureAgreement(const std::vector<PhasePoint>& reference, const std::vector<PhasePoint>& model,
                                 int settled) {
    if (settled < 1)
        throw MeasureError("settled needs at least one point");
    auto settledMean = [&](const std::vector<PhasePoint>& points, const std::string& name) {
        if (points.size() < static_cast<std::size_t>(settled) + 2)
            throw MeasureError(name + " has " + std::to_string(points.size()) + " points, fewer than " +
                               std::to_string(settled + 2));
        double sum = 0;
        for (std::size_t index = points.size() - settled; index < points.size(); ++index)
            sum += points[index].error;
        return sum / settled;
    };
    const double referenceMean = settledMean(reference, "the reference trajectory");
    const double modelMean = settledMean(model, "the model trajectory");

    AgreementResult result{0, 0, 0, reference.front().error - referenceMean, model.front().error - modelMean};
    // below a femtosecond a step is lost in the nine digits that wrdata prints
    if (std::fabs(result.referenceStep) < 1e-15 || std::fabs(result.modelStep) < 1e-15)
        throw MeasureError("no step at the start of a trajectory (" + format(result.referenceStep) + " s and " +
                           format(result.modelStep) + " s)");
    if ((result.referenceStep > 0) != (result.modelStep > 0))
        throw MeasureError("the steps have opposite signs, " + format(result.referenceStep) + " s in the run and " +
                           format(result.modelStep) + " s in the model");

    for (const PhasePoint& point : reference) {
        if (point.time < model.front().time || point.time > model.back().time)
            continue;
        auto upper = std::lower_bound(model.begin(), model.end(), point.time,
                                      [](const PhasePoint& item, double t) { return item.time < t; });
        double value = upper->error;
        if (upper != model.begin() && upper->time > point.time) {
            const PhasePoint& lower = *(upper - 1);
            value = lower.error + (point.time - lower.time) / (upper->time - lower.time) * (upper->error - lower.error);
        }
        const double difference = std::fabs((point.error - referenceMean) / result.referenceStep -
                                            (value - modelMean) / result.modelStep);
        if (difference * 100 > result.errorPct || result.points == 0) {
            result.errorPct = difference * 100;
            result.worstTime = point.time;
        }
        ++result.points;
    }
    if (result.points < settled)
        throw MeasureError("the trajectories overlap in " + std::to_string(result.points) + " points, fewer than " +
                           std::to_string(settled));
    return result;
}

}  // namespace lapel

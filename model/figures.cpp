#include "figures.h"

#include "oscillator.h"
#include "spectrum.h"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>

namespace lapel {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;

constexpr double jitterFrom = 10e3;
constexpr double jitterTo = 50e6;
constexpr double lockLimit = 40e-6;
constexpr double bandwidthCentre = 2.0e6;
constexpr std::size_t welchLength = 1 << 15;
constexpr double jitterSettle = 10e-6;
constexpr double jitterLength = 600e-6;
constexpr double spurSettle = 8e-6;
constexpr double spurLength = 40e-6;
constexpr double releaseLimit = 10e-6;
constexpr std::size_t alignEdges = 64;
constexpr int logPointsPerDecade = 200;

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char* pattern, ...) {
    char buffer[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(buffer, sizeof buffer, pattern, arguments);
    va_end(arguments);
    return buffer;
}

// white plus 1/f through the densities at 10 kHz and 1 MHz
double pumpDensity(double at1M, double at10k, double hz) {
    const double flicker = std::max(0.0, (at10k - at1M) / (1 / 10e3 - 1 / 1e6));
    const double white = std::max(0.0, at1M - flicker / 1e6);
    return white + flicker / hz;
}

void releaseFrozen(Simulator& simulator) {
    double until = simulator.time();
    while (!simulator.released()) {
        if (until > simulator.resetRelease() + releaseLimit)
            throw ModelError("the logic did not enable the pump within 10 us of reset");
        until += 0.5e-6;
        simulator.run(until);
    }
}

// the logic as it is, with its outputs open to a change in a wrapper below
class ForwardedLogic : public Logic {
public:
    explicit ForwardedLogic(Logic& inner) : inner_(inner) {}

    void setReset(bool asserted) override { inner_.setReset(asserted); }
    void setReference(bool level) override { inner_.setReference(level); }
    void setDivider(bool level) override { inner_.setDivider(level); }
    void setWrite(bool write, int address, int data) override { inner_.setWrite(write, address, data); }
    int readRegister(int address) override { return inner_.readRegister(address); }
    LogicOutputs outputs() const override { return inner_.outputs(); }
    void setRestorer(const RestorerInputs& inputs) override { inner_.setRestorer(inputs); }
    RestorerOutputs restorer() const override { return inner_.restorer(); }

private:
    Logic& inner_;
};

// the pump stays held once the search releases the loop
class HeldLogic : public ForwardedLogic {
public:
    using ForwardedLogic::ForwardedLogic;

    LogicOutputs outputs() const override {
        LogicOutputs held = ForwardedLogic::outputs();
        held.pumpHold = true;
        return held;
    }

    bool released() const {
        const LogicOutputs outputs = ForwardedLogic::outputs();
        return outputs.pumpEnable && !outputs.pumpHold;
    }
};

// The oscillator runs in the forced band from the start. Before the override write lands the
// logic drives its reset and search bands, which the frozen start would otherwise run at the lock
// voltage, so a band measured at vmid alone could not serve there.
class ForcedLogic : public ForwardedLogic {
public:
    ForcedLogic(Logic& inner, int band) : ForwardedLogic(inner), band_(band) {}

    LogicOutputs outputs() const override {
        LogicOutputs forced = ForwardedLogic::outputs();
        forced.band = band_;
        return forced;
    }

private:
    int band_;
};

// lower of the two neighbouring bands whose mean frequency at vmid is nearest the ratio
int midwayPair(const Parameters& parameters, double ratio) {
    const double target = ratio * parameters.referenceHz;
    auto distance = [&](int k) {
        return std::abs((parameters.bands[k].midHz + parameters.bands[k + 1].midHz) / 2 - target);
    };
    int pair = 0;
    for (int band = 1; band + 1 < bandCount; ++band)
        if (distance(band) < distance(pair))
            pair = band;
    return pair;
}

double meanRatio(const std::vector<double>& channels) {
    double middle = 0;
    for (double ratio : channels)
        middle += ratio;
    return middle / double(channels.size());
}

void checkChannel(Logic& logic, const Channel& channel) {
    const int integer = logic.readRegister(0) & 0x1f;
    const int fraction = (logic.readRegister(1) & 0xffff) | ((logic.readRegister(2) & 0xf) << 16);
    if (integer != channel.integer || fraction != channel.fraction)
        throw ModelError(format("the logic holds channel %d + %d/2^20 after writing %d + %d/2^20", integer, fraction,
                                channel.integer, channel.fraction));
}

}  // namespace

std::size_t farthestFrom(const std::vector<double>& values, double centre) {
    std::size_t pick = 0;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (std::abs(values[i] - centre) > std::abs(values[pick] - centre))
            pick = i;
    return pick;
}

std::size_t least(const std::vector<double>& values) {
    return std::size_t(std::min_element(values.begin(), values.end()) - values.begin());
}

std::size_t largest(const std::vector<double>& values) {
    return std::size_t(std::max_element(values.begin(), values.end()) - values.begin());
}

std::size_t slowestLock(const std::vector<LockRun>& runs) {
    std::size_t pick = 0;
    for (std::size_t i = 1; i < runs.size(); ++i) {
        const bool slower = runs[pick].locked && (!runs[i].locked || runs[i].lockTime > runs[pick].lockTime);
        if (slower)
            pick = i;
    }
    return pick;
}

LockRun lockRun(const Parameters& parameters, Logic& logic, const Channel& channel, double limit) {
    Simulator simulator(parameters, logic);
    simulator.writeChannel(channel);
    simulator.runUntilLock(simulator.resetRelease() + limit);
    checkChannel(logic, channel);

    LockRun result;
    result.channel = channel;
    result.locked = simulator.lockTime() >= 0;
    result.lockTime = result.locked ? simulator.lockTime() - simulator.resetRelease() : limit;
    result.loopStart = simulator.loopStart() - simulator.resetRelease();
    result.band = simulator.band();
    result.calFail = simulator.outputs().calFail;
    result.vctrl = simulator.state().vctrl;
    return result;
}

std::vector<TransientPoint> lockTransient(const Parameters& parameters, Logic& logic, const Channel& channel,
                                          double stop) {
    Simulator simulator(parameters, logic);
    simulator.writeChannel(channel);
    const double period = 1 / parameters.referenceHz;
    const long long periods = std::llround(std::floor(stop / period + 1e-9));
    std::vector<TransientPoint> result;
    for (long long k = 0; k <= periods; ++k) {
        const double time = double(k) * period;
        simulator.run(simulator.resetRelease() + time);
        const LogicOutputs& outputs = simulator.outputs();
        result.push_back({time, simulator.state().vctrl, outputs.band, outputs.lock});
    }
    checkChannel(logic, channel);
    return result;
}

std::vector<Channel> lockChannels(const Parameters& parameters, const std::vector<double>& channels) {
    if (channels.empty())
        throw ModelError("no channel given");
    std::vector<Channel> result;
    for (double ratio : channels)
        result.push_back(Channel::nearest(ratio));
    const int pair = midwayPair(parameters, meanRatio(channels));
    result.push_back(
        Channel::nearest((parameters.bands[pair].midHz + parameters.bands[pair + 1].midHz) / 2 / parameters.referenceHz));
    return result;
}

std::vector<Channel> spurChannels(const Parameters& parameters) {
    const double offsets[] = {0.5e6, 1e6, 2e6, 3e6};
    std::vector<Channel> result;
    for (double offset : offsets)
        result.push_back({25, int(std::lround(offset / parameters.referenceHz * 1048576))});
    return result;
}

int searchedBand(const Parameters& parameters, Logic& logic, const Channel& channel, double limit) {
    HeldLogic held(logic);
    Simulator simulator(parameters, held);
    simulator.writeChannel(channel);
    const double period = 1 / parameters.referenceHz;
    while (!held.released()) {
        if (simulator.time() > simulator.resetRelease() + limit)
            throw ModelError(format("the band search at channel %.6f did not release the loop within %.0f us of reset",
                                    channel.ratio(), limit * 1e6));
        simulator.run(simulator.time() + period);
    }
    checkChannel(logic, channel);
    return logic.outputs().band;
}

std::vector<int> lockingBands(const Parameters& parameters, const LogicFactory& factory,
                              const std::vector<double>& channels) {
    std::vector<int> bands;
    for (const Channel& channel : lockChannels(parameters, channels)) {
        std::unique_ptr<Logic> logic = factory();
        bands.push_back(searchedBand(parameters, *logic, channel, lockLimit));
    }
    for (const Channel& channel : spurChannels(parameters))
        bands.push_back(nearestBand(parameters, channel.ratio() * parameters.referenceHz));
    std::sort(bands.begin(), bands.end());
    bands.erase(std::unique(bands.begin(), bands.end()), bands.end());
    return bands;
}

ChannelLoop channelLoop(const Parameters& parameters, const Channel& channel, int band) {
    const BandFit fit = fittedBand(parameters, band);
    const double target = channel.ratio() * parameters.referenceHz;
    ChannelLoop result;
    result.channel = channel;
    result.band = band;
    result.vlock = fit.voltageAt(target);
    result.reaches = fit.reaches(target);
    result.loop = linearLoop(parameters, channel.ratio(), fit.gain(result.vlock), result.vlock);
    result.crossoverHz = result.loop.crossoverHz();
    result.bandwidthHz = result.loop.bandwidthHz();
    result.phaseMarginDeg = result.loop.phaseMarginDeg();
    return result;
}

LockedRun lockedRun(const Parameters& parameters, Logic& logic, const Channel& channel, int band, double settle,
                    double length) {
    ForcedLogic forced(logic, band);
    Simulator simulator(parameters, forced);
    simulator.writeChannel(channel);
    simulator.overrideBand(band);
    const BandFit fit = fittedBand(parameters, band);
    simulator.startFrozen(fit.voltageAt(channel.ratio() * parameters.referenceHz), 0);
    releaseFrozen(simulator);

    simulator.run(simulator.releaseTime() + settle);
    if (logic.outputs().band != band)
        throw ModelError(format("the logic runs band %d where band %d was forced", logic.outputs().band, band));
    simulator.record(true);
    simulator.clearDetectorTime();
    const int holds = simulator.holds();
    simulator.run(simulator.time() + length);
    if (simulator.holds() != holds)
        throw ModelError(format("the logic left the loop for the band search during the locked run at channel %.6f",
                                channel.ratio()));
    if (!simulator.outputs().lock)
        throw ModelError(
            format("the logic reports no lock at the end of the locked run at channel %.6f", channel.ratio()));

    LockedRun result;
    result.samples = simulator.samples();
    result.onFraction = simulator.detectorOnTime() / simulator.detectorTime();
    double sum = 0;
    for (const PhaseSample& sample : result.samples)
        sum += sample.vctrl;
    result.vctrlMean = sum / double(result.samples.size());
    return result;
}

std::vector<StepPoint> stepResponse(const Parameters& parameters, Logic& logic, const Channel& channel, int band,
                                    double vctrl, double step, double stop) {
    ForcedLogic forced(logic, band);
    Simulator simulator(parameters, forced);
    simulator.writeChannel(channel);
    simulator.overrideBand(band);
    simulator.startFrozen(vctrl, step);
    simulator.record(true);
    releaseFrozen(simulator);
    const int holds = simulator.holds();
    simulator.run(simulator.releaseTime() + stop + 0.5 / parameters.referenceHz);
    if (simulator.holds() != holds)
        throw ModelError("the logic left the loop for the band search during the step run");

    const std::vector<PhaseSample>& samples = simulator.samples();
    if (samples.size() < alignEdges)
        throw ModelError(format("a run of %zu reference edges is shorter than the %zu that set the ideal clock",
                                samples.size(), alignEdges));
    const std::vector<double> lead =
        phaseError(samples, channel, parameters.referenceHz, samples.size() - alignEdges, samples.size());
    std::vector<StepPoint> result;
    for (std::size_t i = 0; i < samples.size(); ++i)
        result.push_back({samples[i].time - simulator.releaseTime(), lead[i]});
    return result;
}

double spurDbc(const std::vector<PhaseSample>& samples, const Channel& channel, double referenceHz, double hz) {
    const std::vector<double> lead = phaseError(samples, channel, referenceHz, 0, samples.size());
    const double beta = 2 * pi * toneAmplitude(lead, referenceHz, hz) * channel.ratio() * referenceHz;
    return 20 * std::log10(std::max(beta, 1e-20) / 2);
}

double oscillatorPhaseNoise(const Parameters& parameters, double offsetHz) {
    const double omega = 2 * pi * offsetHz;
    const double white = 2 * parameters.isfRms * parameters.isfRms * parameters.vcoNoise /
                         (2 * parameters.vcoChargeMax * parameters.vcoChargeMax * omega * omega);
    const double ratio = parameters.isfDc / parameters.isfRms;
    const double corner = parameters.vcoFlickerCorner * ratio * ratio;
    return 10 * std::log10(white * (1 + corner / offsetHz));
}

JitterDensities::JitterDensities(const Parameters& parameters, const LinearLoop& loop, const LockedRun& run)
    : parameters_(parameters),
      loop_(loop),
      onFraction_(run.onFraction),
      cycle_(1 / (loop.ratio * parameters.referenceHz)),
      kelvin_(parameters.temperatureC + 273.15) {
    const Channel channel = Channel::nearest(loop.ratio);
    const std::vector<double> lead = phaseError(run.samples, channel, parameters.referenceHz, 0, run.samples.size());
    bins_ = welchDensity(lead, parameters.referenceHz, welchLength);
}

double JitterDensities::modulatorShare(double from, double to) const {
    return integrateBins(bins_, parameters_.referenceHz, welchLength, from, to);
}

double JitterDensities::modulator(double hz, double from, double to) const {
    const double width = parameters_.referenceHz / double(welchLength);
    const std::size_t first = std::size_t(std::max(1.0, std::ceil(from / width)));
    const std::size_t last = std::min(bins_.size() - 1, std::size_t(std::floor(to / width)));
    if (first <= last) {
        double sum = 0;
        for (std::size_t k = first; k <= last; ++k)
            sum += bins_[k];
        return sum / double(last - first + 1);
    }
    // Only bins inside the band are used, because the lowest bins hold the window's leakage.
    const double lowest = std::max(1.0, std::ceil(jitterFrom / width));
    const double highest = std::min(double(bins_.size() - 1), std::floor(jitterTo / width));
    const double position = std::clamp(hz / width, lowest, highest);
    const std::size_t below = std::min(std::size_t(highest) - 1, std::size_t(position));
    const double share = position - double(below);
    return bins_[below] * (1 - share) + bins_[below + 1] * share;
}

// pump on for the detector's share of the time
double JitterDensities::pump(double hz) const {
    const double on = onFraction_;
    const double current = on * pumpDensity(parameters_.noisePumpOn, parameters_.noisePumpOn10k, hz) +
                           (1 - on) * pumpDensity(parameters_.noisePumpOff, parameters_.noisePumpOff10k, hz);
    return current * std::norm(loop_.pumpToControl(hz) * loop_.controlToPhase(hz)) * cycle_ * cycle_;
}

double JitterDensities::resistors(double hz) const {
    const double r1 = 4 * boltzmann * kelvin_ * loop_.filter.r1 * std::norm(loop_.r1ToControl(hz));
    const double r3 = 4 * boltzmann * kelvin_ * loop_.filter.r3 * std::norm(loop_.r3ToControl(hz));
    return (r1 + r3) * std::norm(loop_.controlToPhase(hz)) * cycle_ * cycle_;
}

// reference edge timing, low-passed
double JitterDensities::reference(double hz) const {
    return parameters_.noiseReference * std::norm(loop_.closedLoop(hz));
}

// oscillator, high-passed, with S_phi = 2 L
double JitterDensities::oscillator(double hz) const {
    const double phase = 2 * std::pow(10.0, oscillatorPhaseNoise(parameters_, hz) / 10);
    return phase * std::norm(loop_.errorTransfer(hz)) * cycle_ * cycle_ / (4 * pi * pi);
}

JitterShares jitterShares(const Parameters& parameters, const LinearLoop& loop, const LockedRun& run) {
    const JitterDensities densities(parameters, loop, run);
    JitterShares shares{};
    shares.modulator = densities.modulatorShare(jitterFrom, jitterTo);
    shares.pump = integrateLog([&](double hz) { return densities.pump(hz); }, jitterFrom, jitterTo);
    shares.resistors = integrateLog([&](double hz) { return densities.resistors(hz); }, jitterFrom, jitterTo);
    shares.reference = integrateLog([&](double hz) { return densities.reference(hz); }, jitterFrom, jitterTo);
    shares.oscillator = integrateLog([&](double hz) { return densities.oscillator(hz); }, jitterFrom, jitterTo);
    return shares;
}

NoiseSpectrum noiseSpectrum(const Parameters& parameters, const LogicFactory& factory, const Channel& channel) {
    std::unique_ptr<Logic> searching = factory();
    const LockRun lock = lockRun(parameters, *searching, channel, lockLimit);
    NoiseSpectrum result;
    result.loop = channelLoop(parameters, channel, lock.band);
    std::unique_ptr<Logic> logic = factory();
    const LockedRun run = lockedRun(parameters, *logic, channel, lock.band, jitterSettle, jitterLength);
    const JitterDensities densities(parameters, result.loop.loop, run);

    // the points of integrateLog, each owning the log interval halfway to its neighbours
    const int steps = std::max(1, int(std::ceil(std::log10(jitterTo / jitterFrom) * logPointsPerDecade)));
    const double ratio = std::log(jitterTo / jitterFrom) / steps;
    for (int i = 0; i <= steps; ++i) {
        const double hz = jitterFrom * std::exp(ratio * i);
        const double from = std::max(jitterFrom, hz * std::exp(-ratio / 2));
        const double to = std::min(jitterTo, hz * std::exp(ratio / 2));
        NoisePoint point{hz, {}};
        point.density.modulator = densities.modulator(hz, from, to);
        point.density.pump = densities.pump(hz);
        point.density.resistors = densities.resistors(hz);
        point.density.reference = densities.reference(hz);
        point.density.oscillator = densities.oscillator(hz);
        result.points.push_back(point);
    }
    return result;
}

void printFigures(const Parameters& parameters, const LogicFactory& factory, const std::vector<double>& channels,
                  std::ostream& out) {
    const double reference = parameters.referenceHz;
    auto line = [&out](const std::string& text) { out << text << '\n' << std::flush; };
    auto figure = [&out](const char* name, double value) {
        out << format("%s = %.6g", name, value) << '\n' << std::flush;
    };
    if (parameters.power.empty())
        throw ModelError(parameters.source + ": no power_<block>_w key");

    // reset to lock at each channel, and midway between the two bands nearest the middle one
    const std::vector<Channel> lockRuns = lockChannels(parameters, channels);
    const int pair = midwayPair(parameters, meanRatio(channels));
    line(format("midway channel %.6f, between band %d (%.6g GHz) and band %d (%.6g GHz) at vmid",
                lockRuns.back().ratio(), pair, parameters.bands[pair].midHz / 1e9, pair + 1,
                parameters.bands[pair + 1].midHz / 1e9));

    std::vector<LockRun> locks;
    for (const Channel& channel : lockRuns) {
        std::unique_ptr<Logic> logic = factory();
        locks.push_back(lockRun(parameters, *logic, channel, lockLimit));
        const LockRun& run = locks.back();
        if (run.locked)
            line(format("channel %.6f: band %d, loop released %.3f us and lock %.3f us after reset%s", channel.ratio(),
                        run.band, run.loopStart * 1e6, run.lockTime * 1e6, run.calFail ? ", cal_fail" : ""));
        else
            line(format("channel %.6f: no lock within %.0f us of reset, band %d%s; run stopped", channel.ratio(),
                        lockLimit * 1e6, run.band, run.calFail ? ", cal_fail" : ""));
    }

    // linear loop at the searched bands
    std::vector<ChannelLoop> loops;
    for (std::size_t i = 0; i < channels.size(); ++i) {
        loops.push_back(channelLoop(parameters, locks[i].channel, locks[i].band));
        const ChannelLoop& loop = loops.back();
        line(format("channel %.6f: band %d, vlock %.4f V%s, gain %.2f MHz/V, pump %.2f uA, crossover %.4f MHz, "
                    "bandwidth %.4f MHz, phase margin %.2f deg",
                    loop.channel.ratio(), loop.band, loop.vlock, loop.reaches ? "" : " (beyond the control window)",
                    loop.loop.kvco / 1e6, loop.loop.icp * 1e6, loop.crossoverHz / 1e6, loop.bandwidthHz / 1e6,
                    loop.phaseMarginDeg));
    }
    std::vector<double> bandwidths;
    std::vector<double> margins;
    for (const ChannelLoop& loop : loops) {
        bandwidths.push_back(loop.bandwidthHz);
        margins.push_back(loop.phaseMarginDeg);
    }
    figure("bandwidth_mhz", bandwidths[farthestFrom(bandwidths, bandwidthCentre)] / 1e6);
    figure("phase_margin_deg", margins[least(margins)]);

    // lock time, worst over the runs
    const LockRun& slowest = locks[slowestLock(locks)];
    if (!slowest.locked)
        line(format("lock_time_us no lock: channel %.6f did not lock within the %.0f us run", slowest.channel.ratio(),
                    lockLimit * 1e6));
    figure("lock_time_us", slowest.lockTime * 1e6);

    // jitter estimate at each channel, worst kept
    std::vector<JitterShares> jitters;
    std::vector<double> totals;
    for (std::size_t i = 0; i < loops.size(); ++i) {
        std::unique_ptr<Logic> logic = factory();
        const LockedRun run =
            lockedRun(parameters, *logic, loops[i].channel, loops[i].band, jitterSettle, jitterLength);
        const JitterShares shares = jitterShares(parameters, loops[i].loop, run);
        line(format("channel %.6f: jitter estimate %.4f ps rms, detector on %.2f%% of the time, mean vctrl %.4f V",
                    loops[i].channel.ratio(), std::sqrt(shares.total()) * 1e12, run.onFraction * 100, run.vctrlMean));
        jitters.push_back(shares);
        totals.push_back(shares.total());
    }
    const std::size_t worstChannel = largest(totals);
    const JitterShares& worst = jitters[worstChannel];
    const std::pair<const char*, double> parts[] = {{"modulator", worst.modulator},
                                                    {"pump", worst.pump},
                                                    {"resistors", worst.resistors},
                                                    {"reference", worst.reference},
                                                    {"oscillator", worst.oscillator}};
    line(format("oscillator phase noise %.2f dBc/Hz at 100 kHz and %.2f dBc/Hz at 1 MHz, free running",
                oscillatorPhaseNoise(parameters, 100e3), oscillatorPhaseNoise(parameters, 1e6)));
    for (const auto& [name, share] : parts)
        line(format("jitter share %s: %.4f ps rms (%.4f ps^2)", name, std::sqrt(share) * 1e12, share * 1e24));
    line(format("jitter_ps estimate: 10 kHz to 50 MHz at channel %.6f, band %d, from the modulator run with the "
                "pump's mismatch and the noise densities through the loop",
                loops[worstChannel].channel.ratio(), loops[worstChannel].band));
    figure("jitter_ps", std::sqrt(worst.total()) * 1e12);

    // fractional spurs near channel 25
    std::vector<double> spurs;
    for (const Channel& channel : spurChannels(parameters)) {
        const double tone = double(channel.fraction) / 1048576 * reference;
        const int band = nearestBand(parameters, channel.ratio() * reference);
        std::unique_ptr<Logic> logic = factory();
        const LockedRun run = lockedRun(parameters, *logic, channel, band, spurSettle, spurLength);
        double spur = -400;
        for (int harmonic = 1; harmonic <= 3; ++harmonic)
            spur = std::max(spur, spurDbc(run.samples, channel, reference, harmonic * tone));
        line(format("channel %.6f, band %d: spur %.2f dBc, the largest at %.4g MHz and its second and third harmonics",
                    channel.ratio(), band, spur, tone / 1e6));
        spurs.push_back(spur);
    }
    figure("frac_spur_dbc", spurs[largest(spurs)]);

    // power
    double total = 0;
    for (const PowerEntry& entry : parameters.power) {
        line(format("power %s: %.4f mW", entry.block.c_str(), entry.watts * 1e3));
        total += entry.watts;
    }
    figure("power_mw", total * 1e3);
}

}  // namespace lapel

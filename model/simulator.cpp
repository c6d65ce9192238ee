#include "simulator.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace lapel {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();
constexpr double dividerHigh = 2e-9;
constexpr double pumpingStep = 100e-12;
constexpr double quietStep = 1e-9;
constexpr int resetCycles = 2;
constexpr int writeDelayCycles = 4;
constexpr int releaseDividerEdges = 4;
constexpr double releaseLeadMin = 1e-9;

// five-point Gauss-Legendre on [-1, 1]
constexpr double nodes[5] = {-0.906179845938664, -0.538469310105683, 0.0, 0.538469310105683, 0.906179845938664};
constexpr double weights[5] = {0.236926885056189, 0.478628670499366, 0.568888888888889, 0.478628670499366,
                               0.236926885056189};

}  // namespace

Channel Channel::nearest(double ratio) {
    const long long scaled = std::llround(ratio * 1048576.0);
    if (scaled < 16LL * 1048576 || scaled >= 32LL * 1048576)
        throw ModelError("channel " + std::to_string(ratio) + " is outside 16 to 32");
    return {int(scaled >> 20), int(scaled & 0xfffff)};
}

std::vector<double> phaseError(const std::vector<PhaseSample>& samples, const Channel& channel, double referenceHz,
                               std::size_t meanFrom, std::size_t meanTo) {
    const std::int64_t numerator = std::int64_t(channel.integer) * 1048576 + channel.fraction;
    std::vector<double> lead(samples.size());
    for (std::size_t i = 0; i < samples.size(); ++i) {
        const std::int64_t ideal = numerator * samples[i].edge;
        const std::int64_t whole = ideal >> 20;
        const double part = double(ideal & 0xfffff) / 1048576.0;
        lead[i] = double(samples[i].cycles - whole) + (samples[i].fraction - part);
    }
    meanTo = std::min(meanTo, lead.size());
    if (meanFrom >= meanTo)
        throw ModelError("no samples to align the ideal clock with");
    double mean = 0;
    for (std::size_t i = meanFrom; i < meanTo; ++i)
        mean += lead[i];
    mean /= double(meanTo - meanFrom);
    const double cycle = 1 / (channel.ratio() * referenceHz);
    for (double& value : lead)
        value = (value - mean) * cycle;
    return lead;
}

Simulator::Simulator(const Parameters& parameters, Logic& logic)
    : parameters_(parameters), logic_(logic), filter_(parameters.filter), period_(1 / parameters.referenceHz) {
    const double vmid = parameters.vcoMid;
    state_ = {vmid, vmid, vmid};
    referenceStart_ = 1e-9 + parameters.referenceDelay;
    nextReferenceFall_ = never;
    dividerFall_ = never;
    detectorReset_ = never;
    resetRelease_ = referenceStart_ + (resetCycles + 0.25) * period_;
    logic_.setReset(true);
    logic_.setReference(false);
    logic_.setDivider(false);
    logic_.setWrite(false, 0, 0);
    outputs_ = logic_.outputs();
    applyOutputs();
}

void Simulator::writeRegister(int address, int data) {
    writes_.emplace_back(address, data);
}

void Simulator::writeChannel(const Channel& channel) {
    writeRegister(1, channel.fraction & 0xffff);
    writeRegister(2, channel.fraction >> 16);
    writeRegister(0, channel.integer);
}

void Simulator::overrideBand(int band) {
    writeRegister(3, 0x10 | (band & 0xf));
}

void Simulator::stopReference(double from, double to) {
    if (!(to > from))
        throw ModelError("a reference stop must end after it starts");
    stopFrom_ = from;
    stopTo_ = to;
}

void Simulator::startFrozen(double vctrl, double step) {
    frozen_ = true;
    frozenVoltage_ = vctrl;
    step_ = step;
    state_ = {vctrl, vctrl, vctrl};
}

const BandFit& Simulator::fit(int band) {
    if (!fits_[band])
        fits_[band] = std::make_unique<BandFit>(fitBand(parameters_, band));
    return *fits_[band];
}

double Simulator::lockedLead(double vcp) const {
    const double up = pumpCurrent(parameters_, parameters_.pumpUp, vcp);
    const double down = pumpCurrent(parameters_, parameters_.pumpDown, vcp);
    const double reset = parameters_.pfdReset;
    const double bleed = parameters_.pumpBleed * period_;
    // reference first: up high for lead + reset, down for reset
    const double lead = (down * reset - bleed) / up - reset;
    if (lead >= 0)
        return lead;
    // divider first: down high for the lag + reset
    return -((up * reset + bleed) / down - reset);
}

double Simulator::pumpCurrentNow() const {
    if (!outputs_.pumpEnable || outputs_.pumpHold || (frozen_ && !released_))
        return 0;
    double current = parameters_.pumpBleed;
    if (up_)
        current += pumpCurrent(parameters_, parameters_.pumpUp, state_.vcp);
    if (down_)
        current -= pumpCurrent(parameters_, parameters_.pumpDown, state_.vcp);
    return current;
}

double Simulator::frequencyAt(const Filter::Segment& segment, int band, double t) {
    return fit(band).frequency(segment.vctrl(t));
}

double Simulator::integratePhase(const Filter::Segment& segment, int band, double from, double to) {
    const double half = (to - from) / 2;
    const double centre = (to + from) / 2;
    double sum = 0;
    for (int i = 0; i < 5; ++i)
        sum += weights[i] * frequencyAt(segment, band, centre + half * nodes[i]);
    return sum * half;
}

// advances the filter and the oscillator, and stops early at a divider count's end
void Simulator::advanceTo(double target) {
    while (time_ < target) {
        const bool held = outputs_.pumpHold || (frozen_ && !released_);
        const bool pumping = !held && (up_ || down_) && outputs_.pumpEnable;
        const double step = std::min(target - time_, pumping ? pumpingStep : quietStep);
        const int band = outputs_.band;

        if (held) {
            const double voltage = frozen_ && !released_ ? frozenVoltage_ : parameters_.vcoMid;
            state_ = {voltage, voltage, voltage};
        }
        const Filter::Segment segment = filter_.segment(state_, held ? 0 : pumpCurrentNow());
        const double gained = integratePhase(segment, band, 0, step);

        if (up_ || down_)
            onTime_ += step;
        observedTime_ += step;

        if (modulusKnown_ && count_ + gained >= modulus_) {
            // Newton on the count, from a linear first guess
            const double needed = modulus_ - count_;
            double tau = step * needed / gained;
            for (int iteration = 0; iteration < 20; ++iteration) {
                const double error = integratePhase(segment, band, 0, tau) - needed;
                const double correction = error / frequencyAt(segment, band, tau);
                tau = std::clamp(tau - correction, 0.0, step);
                if (std::abs(error) < 1e-9)
                    break;
            }
            const double overshoot = step - tau;
            if (up_ || down_)
                onTime_ -= overshoot;
            observedTime_ -= overshoot;
            time_ += tau;
            if (!held)
                state_ = segment.at(tau);
            cycles_ += modulus_;
            count_ = 0;
            modulusKnown_ = false;
            dividerRises_.push_back(time_ + parameters_.dividerDelay);
            return;
        }

        count_ += gained;
        if (!held)
            state_ = segment.at(step);
        time_ = step == target - time_ ? target : time_ + step;
    }
}

void Simulator::applyOutputs() {
    const LogicOutputs previous = outputs_;
    outputs_ = logic_.outputs();
    if (outputs_.pumpHold && !previous.pumpHold)
        ++holds_;
    const bool running = outputs_.pumpEnable && !outputs_.pumpHold;
    if (running && !(previous.pumpEnable && !previous.pumpHold))
        loopStart_ = time_;
    if (outputs_.band < 0 || outputs_.band >= bandCount)
        throw ModelError("the logic drives band " + std::to_string(outputs_.band));
    if (outputs_.lock && lockTime_ < 0)
        lockTime_ = time_;
}

void Simulator::detectorEdge(bool reference) {
    if (detectorReset_ != never)
        return;
    (reference ? up_ : down_) = true;
    if (up_ && down_)
        detectorReset_ = time_ + parameters_.pfdReset;
}

void Simulator::onReferenceRise() {
    if (recording_)
        samples_.push_back({nextReference_, time_, cycles_, count_, state_.vctrl});
    detectorEdge(true);
    logic_.setReference(true);
    applyOutputs();
    referenceHigh_ = true;
    ++nextReference_;
    nextReferenceFall_ = time_ + period_ / 2;
}

void Simulator::onReferenceFall() {
    logic_.setReference(false);
    referenceHigh_ = false;
    nextReferenceFall_ = never;

    // register port, set up half a cycle ahead of the edge that takes it
    if (!resetAsserted_)
        ++cyclesSinceRelease_;
    if (writing_) {
        logic_.setWrite(false, 0, 0);
        writing_ = false;
    }
    if (!resetAsserted_ && cyclesSinceRelease_ >= writeDelayCycles && !writes_.empty()) {
        logic_.setWrite(true, writes_.front().first, writes_.front().second);
        writes_.pop_front();
        writing_ = true;
    }
    applyOutputs();
}

void Simulator::onDividerRise() {
    dividerRises_.pop_front();
    detectorEdge(false);
    logic_.setDivider(true);
    applyOutputs();
    if (modulusKnown_)
        throw ModelError("a divider edge came before the count it ends was set; divider_delay_s is too long");
    modulus_ = 16 + outputs_.p;
    modulusKnown_ = true;
    if (count_ >= modulus_)
        throw ModelError("divider_delay_s is longer than a whole divider count");
    dividerFall_ = time_ + dividerHigh;

    if (frozen_ && !released_) {
        if (outputs_.pumpEnable && !outputs_.pumpHold)
            ++dividerRisesEnabled_;
        if (dividerRisesEnabled_ >= releaseDividerEdges)
            release();
    }
}

void Simulator::onDividerFall() {
    logic_.setDivider(false);
    dividerFall_ = never;
    applyOutputs();
}

// The oscillator runs at a fixed frequency while frozen, so the next divider edge is known and
// the reference can be moved to lead it by the locked lead plus the step.
void Simulator::release() {
    const double frequency = fit(outputs_.band).frequency(frozenVoltage_);
    const double nextDivider = time_ + (modulus_ - count_) / frequency + parameters_.dividerDelay;
    const double edge = nextDivider - lockedLead(frozenVoltage_) - step_;
    if (edge < time_ + releaseLeadMin)
        throw ModelError("a phase step of " + std::to_string(step_) +
                         " s puts the first reference edge before the release");
    referenceStart_ = edge - double(nextReference_) * period_;
    if (referenceHigh_)
        nextReferenceFall_ = std::min(nextReferenceFall_, (time_ + edge) / 2);
    up_ = false;
    down_ = false;
    detectorReset_ = never;
    released_ = true;
    releaseTime_ = edge;
    samples_.clear();
}

void Simulator::run(double until) {
    while (true) {
        const double reference = referenceStart_ + double(nextReference_) * period_;
        const double divider = dividerRises_.empty() ? never : dividerRises_.front();
        const double release = resetAsserted_ ? resetRelease_ : never;
        Event event = Event::Stop;
        double next = until;
        auto consider = [&](double at, Event kind) {
            if (at < next) {
                next = at;
                event = kind;
            }
        };
        consider(release, Event::ResetRelease);
        consider(detectorReset_, Event::DetectorReset);
        consider(divider, Event::DividerRise);
        consider(reference, Event::ReferenceRise);
        consider(nextReferenceFall_, Event::ReferenceFall);
        consider(dividerFall_, Event::DividerFall);

        advanceTo(next);
        if (time_ < next)
            continue;

        switch (event) {
        case Event::Stop:
            return;
        case Event::ResetRelease:
            resetAsserted_ = false;
            cyclesSinceRelease_ = 0;
            logic_.setReset(false);
            applyOutputs();
            break;
        case Event::DetectorReset:
            up_ = false;
            down_ = false;
            detectorReset_ = never;
            break;
        case Event::DividerRise:
            onDividerRise();
            break;
        case Event::ReferenceRise:
            if (time_ >= stopFrom_ && time_ < stopTo_)
                ++nextReference_;
            else
                onReferenceRise();
            break;
        case Event::ReferenceFall:
            onReferenceFall();
            break;
        case Event::DividerFall:
            onDividerFall();
            break;
        }
        if (stopAtLock_ && lockTime_ >= 0)
            return;
    }
}

void Simulator::runUntilLock(double until) {
    stopAtLock_ = true;
    run(until);
    stopAtLock_ = false;
}

}  // namespace lapel

#include "oscillator.h"
#include "parameters.h"
#include "simulator.h"
#include "verilated_logic.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <deque>
#include <fstream>
#include <functional>
#include <limits>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

using namespace lapel;

namespace {

constexpr double never = std::numeric_limits<double>::infinity();
constexpr double lockLimit = 20e-6;
constexpr double runLimit = 40e-6;
constexpr int registerChannel = 0;
constexpr int registerDuty = 4;
constexpr int stopBoundCycles = 8;

// The logic as the bench sees it. Reference-domain inputs (clock and register port) can be
// delayed by a skew or stopped, the divider's modulus can be offset, and lock is watched on
// every input change.
class BenchLogic : public Logic {
public:
    explicit BenchLogic(std::unique_ptr<Logic> inner) : inner_(std::move(inner)) {}

    void attach(const Simulator& simulator) { simulator_ = &simulator; }

    double skew = 0;
    double referenceStop = never;
    std::function<double(double)> modulusOffset;

    long dividerEdges = 0;
    long lockRises = 0;
    long lockFalls = 0;
    double lastLockRise = -1;
    long dividerEdgesAtFall = 0;
    long dividerEdgesAtReference = 0;
    double lastChannelWrite = -1;

    // the restorer's detectors and output counter, modelled when set
    bool restorerModel = false;

    // word clock period, and the one that the next CHANNEL write brings
    double wordPeriodPs = 1250;
    double nextWordPeriodPs = 0;

    // lock, restorer and register events while the restorer is modelled
    struct Event {
        double time;
        std::string name;
        double value;
    };
    std::vector<Event> timeline;

    void setReset(bool asserted) override {
        deliver();
        inner_->setReset(asserted);
        watch();
    }

    void setReference(bool level) override {
        deliver();
        if (level && now() >= referenceStop)
            return;
        pending_.push_back({now() + skew, false, level, 0, 0});
        deliver();
    }

    void setDivider(bool level) override {
        deliver();
        inner_->setDivider(level);
        if (level) {
            ++dividerEdges;
            stepModulus();
        }
        watch();
    }

    void setWrite(bool write, int address, int data) override {
        deliver();
        if (now() >= referenceStop)
            return;
        pending_.push_back({now() + skew, true, write, address, data});
        deliver();
    }

    int readRegister(int address) override { return inner_->readRegister(address); }

    RestorerOutputs restorer() const override { return inner_->restorer(); }

    LogicOutputs outputs() const override {
        LogicOutputs result = inner_->outputs();
        result.p += extraCycles_;
        return result;
    }

private:
    struct Pending {
        double due;
        bool write;
        bool level;
        int address;
        int data;
    };

    double now() const { return simulator_ ? simulator_->time() : 0; }

    // a delayed edge is applied at the first input change after it falls due, which keeps its
    // order against the divider edges
    void deliver() {
        while (!pending_.empty() && pending_.front().due <= now()) {
            const Pending item = pending_.front();
            pending_.pop_front();
            if (item.write) {
                if (item.level && item.address == registerChannel) {
                    lastChannelWrite = now();
                    if (nextWordPeriodPs > 0) {
                        wordPeriodPs = nextWordPeriodPs;
                        nextWordPeriodPs = 0;
                    }
                    note("channel_write", wordPeriodPs);
                }
                if (item.level && item.address == registerDuty)
                    note("duty_write", item.data & 15);
                inner_->setWrite(item.level, item.address, item.data);
            } else {
                if (item.level)
                    dividerEdgesAtReference = dividerEdges;
                inner_->setReference(item.level);
            }
            watch();
        }
    }

    // first-order modulation of a fractional modulus offset onto whole cycles
    void stepModulus() {
        extraCycles_ = 0;
        if (!modulusOffset)
            return;
        const int modulus = 16 + inner_->outputs().p;
        residue_ += modulus * modulusOffset(now());
        extraCycles_ = int(std::floor(residue_));
        residue_ -= extraCycles_;
        const int p = inner_->outputs().p + extraCycles_;
        if (p < 0 || p > 15)
            throw ModelError("the modulus offset takes p to " + std::to_string(p));
    }

    // Detectors as the sequencer's unit test models them (800 MHz word clock, 100 ps coarse
    // cell, 200 ps one-shot) with no settling time, and the output's Gray counter stepped on
    // each word clock edge while out_en is high.
public:
    static constexpr double cellPs = 100;

    static int oneHotIndex(int oneHot) {
        for (int i = 0; i < 4; ++i)
            if (oneHot == 1 << i)
                return i;
        return 0;
    }

    // reset path delay of the settings, and the reset edge after the set edge, which carries the half step
    static double pathPs(const RestorerOutputs& out) {
        const int tap = 4 * oneHotIndex(out.mux1) + oneHotIndex(out.mux2);
        const int loads = (out.fineLoad & 1) + (out.fineLoad >> 1 & 1) + (out.fineLoad >> 2 & 1);
        return tap * cellPs + loads * cellPs / 4;
    }

    static double resetPs(const RestorerOutputs& out) { return pathPs(out) - (out.halfStep ? cellPs / 8 : 0); }

private:
    void note(const char* name, double value) {
        if (restorerModel)
            timeline.push_back({now(), name, value});
    }

    void driveRestorer() {
        const double periodPs = wordPeriodPs;
        constexpr double pulsePs = 200;
        const RestorerOutputs out = inner_->restorer();
        auto index = oneHotIndex;
        const double path = pathPs(out);
        const double reset = resetPs(out);

        RestorerInputs in;
        for (int k = 0; k < 3; ++k)
            in.cpi |= (4 * (k + 1) * cellPs > periodPs) << k;
        in.cpi |= (15 * cellPs > periodPs) << 3;
        for (int k = 0; k < 4; ++k)
            in.crs |= ((4 * index(out.mux1) + k) * cellPs > periodPs) << k;
        in.fine = path > periodPs;
        in.cal = reset < periodPs && reset > periodPs - pulsePs;

        if (wordRunning_)
            wordCycles_ += (now() - wordUpdate_) / (periodPs * 1e-12);
        wordUpdate_ = now();
        wordRunning_ = out.outEnable;
        const int steps = int(std::fmod(std::floor(wordCycles_), 4.0));
        in.count = steps ^ (steps >> 1);

        if (!(in == restorerInputs_)) {
            restorerInputs_ = in;
            inner_->setRestorer(in);
        }
    }

    void watch() {
        if (restorerModel) {
            driveRestorer();
            const RestorerOutputs out = inner_->restorer();
            if (out.outEnable != outEnable_)
                note("out_en", out.outEnable);
            if (out.ready != ready_)
                note("ready", out.ready);
            if (out.detect != detect_)
                note("detect", out.detect);
            outEnable_ = out.outEnable;
            ready_ = out.ready;
            detect_ = out.detect;
        }
        const bool lock = inner_->outputs().lock;
        if (lock != lock_)
            note("lock", lock);
        if (lock && !lock_) {
            ++lockRises;
            lastLockRise = now();
        } else if (!lock && lock_) {
            ++lockFalls;
            dividerEdgesAtFall = dividerEdges;
        }
        lock_ = lock;
    }

    std::unique_ptr<Logic> inner_;
    const Simulator* simulator_ = nullptr;
    std::deque<Pending> pending_;
    bool lock_ = false;
    bool outEnable_ = false;
    bool ready_ = false;
    bool detect_ = false;
    double residue_ = 0;
    int extraCycles_ = 0;
    RestorerInputs restorerInputs_;
    bool wordRunning_ = false;
    double wordCycles_ = 0;
    double wordUpdate_ = 0;
};

// one loop from reset, on its own copy of the parameters
struct Run {
    explicit Run(const Parameters& values)
        : parameters(values), logic(makeVerilatedLogic()), simulator(parameters, logic) {
        logic.attach(simulator);
    }

    Parameters parameters;
    BenchLogic logic;
    Simulator simulator;

    double period() const { return 1 / parameters.referenceHz; }
    const LogicOutputs& outputs() const { return simulator.outputs(); }

    // runs until the condition holds or the end time, one reference period at a time
    template <typename Condition>
    bool runUntil(double end, Condition condition) {
        while (!condition()) {
            if (simulator.time() >= end)
                return false;
            simulator.run(simulator.time() + period());
        }
        return true;
    }

    void runFor(double duration) { simulator.run(simulator.time() + duration); }

    bool lockFromReset(double channel) {
        simulator.writeChannel(Channel::nearest(channel));
        return runUntil(simulator.resetRelease() + runLimit, [&] { return logic.lockRises > 0; });
    }
};

int failures = 0;

void check(bool condition, const std::string& text) {
    std::printf("%s %s\n", condition ? "pass" : "FAIL", text.c_str());
    if (!condition)
        ++failures;
}

void figure(const std::string& name, double value) {
    std::printf("%s = %.6g\n", name.c_str(), value);
}

std::string label(double channel) {
    char text[32];
    std::snprintf(text, sizeof text, "%.2f", channel);
    std::string name = text;
    std::replace(name.begin(), name.end(), '.', 'p');
    return name;
}

std::string number(double value, const char* format = "%.2f") {
    char text[32];
    std::snprintf(text, sizeof text, format, value);
    return text;
}

// every band's curve moved by the same frequency
Parameters shifted(const Parameters& parameters, double hz) {
    Parameters result = parameters;
    for (BandPoints& band : result.bands) {
        band.lowHz += hz;
        band.midHz += hz;
        band.highHz += hz;
    }
    return result;
}

// Every band runs at one frequency. The fit needs a rising curve, so each band keeps a slope of
// 1 Hz/V, which is negligible against the offsets tested.
Parameters pinned(const Parameters& parameters, double hz) {
    Parameters result = parameters;
    const double below = parameters.vcoMid - parameters.vcoLow;
    const double above = parameters.vcoHigh - parameters.vcoMid;
    for (BandPoints& band : result.bands)
        band = {hz - below, hz, hz + above, 1.0};
    return result;
}

// how much further the band is from the target at vmid than the nearest band
double bandMiss(const Parameters& parameters, int band, double channel) {
    const double target = channel * parameters.referenceHz;
    const int nearest = nearestBand(parameters, target);
    return std::abs(parameters.bands[band].midHz - target) - std::abs(parameters.bands[nearest].midHz - target);
}

// least reach from vmid of any band in any of the files, up or down
// A band fitted at vmid alone has no reach, so it stops the bench rather than drop out of the least.
double leastReach(const std::vector<const Parameters*>& files, bool up) {
    double least = never;
    for (const Parameters* parameters : files)
        for (int band = 0; band < bandCount; ++band) {
            const BandPoints& points = parameters->bands[band];
            if (!points.fitted)
                throw std::runtime_error(parameters->source + ": band " + std::to_string(band) +
                                         " has no fit across the control window, so its reach is unknown");
            least = std::min(least, up ? points.highHz - points.midHz : points.midHz - points.lowHz);
        }
    return least;
}

void resetToLock(const Parameters& parameters, double channel) {
    Run run(parameters);
    const std::string name = label(channel);
    const bool locked = run.lockFromReset(channel);
    const double lockUs = (run.logic.lastLockRise - run.simulator.resetRelease()) * 1e6;
    const int band = run.outputs().band;
    run.runFor(5e-6);

    // the search resolves a count (7.8 MHz), so a band within a count of the nearest passes
    const double count = parameters.referenceHz / 16;
    const int nearest = nearestBand(parameters, channel * parameters.referenceHz);
    const double miss = bandMiss(parameters, band, channel);

    check(locked && run.logic.lockFalls == 0 && run.outputs().lock, "lock from reset at N " + name + " and held 5 us");
    check(!run.outputs().calFail, "cal_fail low at N " + name);
    check(locked && lockUs <= lockLimit * 1e6, "lock within 20 us of reset at N " + name + " (" + number(lockUs) + " us)");
    check(miss <= count, "band " + std::to_string(band) + " at N " + name + ", nearest " + std::to_string(nearest) + " (" +
                             number(miss / 1e6) + " MHz further)");
    figure("lock_time_us_" + name, locked ? lockUs : -1);
    figure("band_" + name, band);
}

void unreachable(const Parameters& parameters, double channel) {
    Run run(parameters);
    const std::string name = label(channel);
    run.simulator.writeChannel(Channel::nearest(channel));
    const bool failed = run.runUntil(run.simulator.resetRelease() + runLimit, [&] { return run.outputs().calFail; });
    run.simulator.run(run.simulator.resetRelease() + 240e-6);
    check(failed && run.outputs().calFail, "cal_fail asserted and held at N " + name + ", band " + std::to_string(run.outputs().band));
    check(run.logic.lockRises == 0, "no lock in 240 us of reset at N " + name);
    figure("unreachable_lock_reports_" + name, run.logic.lockRises);
}

void pinnedOff(const Parameters& parameters) {
    const double channel = 25.6;
    Run run(pinned(parameters, channel * parameters.referenceHz + 10e6));
    run.simulator.writeChannel(Channel::nearest(channel));
    run.runFor(240e-6);
    check(run.logic.lockRises == 0, "no lock in 240 us with the oscillator pinned 10 MHz above N 25p60");
    figure("pinned_lock_reports", run.logic.lockRises);
}

// The model has no hook that stops its reference, so the logic's reference clock and register
// port stop while the detector still sees the reference. The divider keeps its locked rate,
// which a stopped reference would only lower slowly over the few cycles counted here.
void referenceStops(const Parameters& parameters) {
    Run run(parameters);
    const bool locked = run.lockFromReset(25.6);
    run.runFor(2e-6);
    check(locked && run.outputs().lock, "lock at N 25p60 before the reference stops");

    run.logic.referenceStop = run.simulator.time();
    const bool lost = run.runUntil(run.simulator.time() + 2e-6, [&] { return !run.outputs().lock; });
    const long cycles = lost ? run.logic.dividerEdgesAtFall - run.logic.dividerEdgesAtReference : -1;
    check(lost && cycles <= stopBoundCycles,
          "loss of lock within 8 divider cycles of the last reference edge (" + std::to_string(cycles) + ")");
    figure("reference_stop_divider_cycles", cycles);
}

void retune(const Parameters& parameters) {
    Run run(parameters);
    const bool locked = run.lockFromReset(24.96);
    run.runFor(2e-6);
    check(locked && run.outputs().lock, "lock at N 24p96 before the retune");

    double worst = 0;
    for (double channel : {26.24, 24.96}) {
        const std::string name = label(channel);
        const long rises = run.logic.lockRises;
        run.simulator.writeChannel(Channel::nearest(channel));
        const bool relocked = run.runUntil(run.simulator.time() + runLimit, [&] { return run.logic.lockRises > rises; });
        const double relockUs = (run.logic.lastLockRise - run.logic.lastChannelWrite) * 1e6;
        check(relocked && relockUs <= lockLimit * 1e6,
              "relock within 20 us of a CHANNEL write to N " + name + " (" + number(relockUs) + " us)");
        check(relocked && bandMiss(parameters, run.outputs().band, channel) <= parameters.referenceHz / 16,
              "band " + std::to_string(run.outputs().band) + " after the retune to N " + name);
        figure("retune_relock_us_" + name, relocked ? relockUs : -1);
        worst = relocked ? std::max(worst, relockUs) : never;
    }
    figure("retune_relock_us", std::isinf(worst) ? -1 : worst);
}

void skewSweep(const Parameters& parameters) {
    const int steps = 16;
    const double hold = 2048 / parameters.referenceHz;
    long falseLosses = 0;
    int unlocked = 0;
    int wrongBand = 0;
    for (int step = 0; step < steps; ++step) {
        Run run(parameters);
        run.logic.skew = step / parameters.referenceHz / steps;
        if (!run.lockFromReset(25.6)) {
            ++unlocked;
            continue;
        }
        if (bandMiss(parameters, run.outputs().band, 25.6) > parameters.referenceHz / 16)
            ++wrongBand;
        const long falls = run.logic.lockFalls;
        run.runFor(hold);
        falseLosses += run.logic.lockFalls - falls;
    }
    check(unlocked == 0 && wrongBand == 0, "lock on the band for N 25p60 at each of 16 skews over one reference period");
    check(falseLosses == 0, "no loss of lock in 2048 reference cycles at each skew");
    figure("skew_false_losses", falseLosses);
}

// The oscillator's drift is taken as a shift of every fitted curve by -8.8 MHz from -40 to
// 125 C, the fall at vmid measured at tt on the earlier tank-on-vdd oscillator. The model has
// no frequency hook, so the drift during the ramp goes in as the equivalent offset of the
// divider's modulus, which moves vctrl along the same path.
double temperatureRamp(const Parameters& parameters, double channel, double from, double to) {
    const double driftPerC = -8.8e6 / 165;
    const double ramp = 1e-3;
    const std::string name = label(channel);
    const std::string span = number(from, "%.0f") + " to " + number(to, "%.0f") + " C";

    Run run(shifted(parameters, driftPerC * (from - parameters.temperatureC)));
    const bool locked = run.lockFromReset(channel);
    check(locked, "lock at " + number(from, "%.0f") + " C at N " + name);
    const int band = run.outputs().band;
    const BandFit fit = fitBand(run.parameters, band);
    const double target = channel * parameters.referenceHz;

    const double start = run.simulator.time();
    auto drift = [&](double t) { return driftPerC * (to - from) * std::clamp((t - start) / ramp, 0.0, 1.0); };
    run.logic.modulusOffset = [&](double t) { return -drift(t) / target; };

    const long falls = run.logic.lockFalls;
    const double startVctrl = run.simulator.state().vctrl;
    double reachUp = never;
    double reachDown = never;
    while (run.simulator.time() < start + ramp + 10e-6) {
        run.runFor(64 * run.period());
        const double frequency = fit.frequency(run.simulator.state().vctrl);
        reachUp = std::min(reachUp, fit.fhi - frequency);
        reachDown = std::min(reachDown, frequency - fit.flo);
    }
    std::printf("ramp %s on band %d: vctrl %.4f V to %.4f V, reach left %.2f MHz up and %.2f MHz down\n", span.c_str(),
                band, startVctrl, run.simulator.state().vctrl, reachUp / 1e6, reachDown / 1e6);
    check(locked && run.logic.lockFalls == falls && run.outputs().lock,
          "lock held over a ramp from " + span + " in 1 ms at N " + name);
    check(std::min(reachUp, reachDown) > 0, "vctrl inside its window over the ramp from " + span);
    return std::min(reachUp, reachDown) / 1e6;
}

// STATUS bits and the restorer's outputs as one snapshot
struct StatusView {
    bool lock;
    bool ready;
    bool outEnable;
    bool restorerReady;

    bool any() const { return lock || ready || outEnable || restorerReady; }
    bool all() const { return lock && ready && outEnable && restorerReady; }
};

constexpr int registerStatus = 6;

StatusView statusView(Run& run) {
    const int status = run.logic.readRegister(registerStatus);
    const RestorerOutputs restorer = run.logic.restorer();
    return {(status & 1) != 0, (status >> 7 & 1) != 0, restorer.outEnable, restorer.ready};
}

// The reference stops in the model, so the detector sees only divider edges and vctrl falls.
// STATUS and the restorer's outputs are read every nanosecond through the stop.
void referenceStopsStatus(const Parameters& parameters) {
    const double stopLength = 2e-6;
    const double step = 1e-9;
    Run run(parameters);
    run.logic.restorerModel = true;
    const bool locked = run.lockFromReset(25.6);
    const bool ready = locked && run.runUntil(run.simulator.time() + 5e-6, [&] { return statusView(run).all(); });
    run.runFor(1e-6);
    check(ready && statusView(run).all(), "STATUS lock and dcc_ready, out_en and ready high at N 25p60 before the stop");

    const double stop = run.simulator.time();
    run.simulator.stopReference(stop, stop + stopLength);
    long edges[4] = {-1, -1, -1, -1};
    bool stayedLow = true;
    while (run.simulator.time() < stop + stopLength - step) {
        run.runFor(step);
        const StatusView view = statusView(run);
        const bool levels[4] = {view.lock, view.ready, view.outEnable, view.restorerReady};
        for (int i = 0; i < 4; ++i) {
            if (!levels[i] && edges[i] < 0)
                edges[i] = run.logic.dividerEdges - run.logic.dividerEdgesAtReference;
            if (levels[i] && edges[i] >= 0)
                stayedLow = false;
        }
    }
    const char* names[4] = {"STATUS lock", "STATUS dcc_ready", "out_en", "ready"};
    const char* figures[4] = {"stop_status_lock_divider_cycles", "stop_status_ready_divider_cycles",
                              "stop_out_en_divider_cycles", "stop_ready_divider_cycles"};
    for (int i = 0; i < 4; ++i) {
        check(edges[i] >= 0 && edges[i] <= stopBoundCycles, std::string(names[i]) +
                  " low within 8 divider cycles of the last reference edge (" + std::to_string(edges[i]) + ")");
        figure(figures[i], edges[i]);
    }
    check(stayedLow, "STATUS lock and dcc_ready, out_en and ready low for the rest of the 2 us stop");

    const long rises = run.logic.lockRises;
    const double back = stop + stopLength;
    const bool relocked = run.runUntil(back + runLimit, [&] { return run.logic.lockRises > rises; });
    const double relockUs = (run.logic.lastLockRise - back) * 1e6;
    const bool readyAgain = relocked && run.runUntil(run.simulator.time() + 5e-6, [&] { return statusView(run).all(); });
    check(relocked && relockUs <= lockLimit * 1e6 && readyAgain,
          "relock within 20 us of the reference's return, then ready again (" + number(relockUs) + " us)");
    figure("stop_status_relock_us", relocked ? relockUs : -1);
}

constexpr int registerDetect = 7;

// the word clock is the oscillator divided by four
double wordPeriodPs(const Parameters& parameters, double channel) {
    return 4 / (Channel::nearest(channel).ratio() * parameters.referenceHz) * 1e12;
}

// Quantisation of the behavioural restorer, in points. The setting is rounded to the nearest half
// step, and the reset check places the period within half a half step, which the code scales by
// code / 16.
double dutyBound(int code, double periodPs) {
    const double halfStepPs = BenchLogic::cellPs / 8;
    return halfStepPs * (0.5 + 0.5 * code / 16.0) / periodPs * 100;
}

std::string timelinePath() {
    const char* folder = std::getenv("SIGNOFF_DIR");
    return std::string(folder && *folder ? folder : ".") + "/retune_timeline.txt";
}

// first event of that name and value at or after the time, or never
double firstEvent(const BenchLogic& logic, const std::string& name, double value, double from) {
    for (const BenchLogic::Event& event : logic.timeline)
        if (event.time >= from && event.name == name && event.value == value)
            return event.time;
    return never;
}

long countEvents(const BenchLogic& logic, const std::string& name, double value, double from, double to) {
    long count = 0;
    for (const BenchLogic::Event& event : logic.timeline)
        if (event.time >= from && event.time <= to && event.name == name && event.value == value)
            ++count;
    return count;
}

// Duty codes written through DUTY after lock at N 24.96, after the retune to 26.24 and after the
// one back. The behavioural restorer takes the new channel's word period at the CHANNEL write.
void retuneDuty(const Parameters& parameters) {
    const double codeHold = 400e-9;
    const double readyLimit = 5e-6;
    const double fallLimit = stopBoundCycles / parameters.referenceHz;
    Run run(parameters);
    BenchLogic& logic = run.logic;
    logic.restorerModel = true;
    logic.wordPeriodPs = wordPeriodPs(parameters, 24.96);
    const bool locked = run.lockFromReset(24.96);
    check(locked, "lock at N 24p96 before the duty codes");

    struct Segment {
        double channel;
        const char* name;
    };
    const Segment segments[] = {{24.96, "lock_24p96"}, {26.24, "relock_26p24"}, {24.96, "relock_24p96"}};
    double worstError = 0;
    bool complete = locked;
    for (int index = 0; index < 3 && complete; ++index) {
        const Segment& segment = segments[index];
        const std::string name = segment.name;
        const std::string where = (index == 0 ? "after lock at N " : "after the relock at N ") + label(segment.channel);

        if (index > 0) {
            const long rises = logic.lockRises;
            logic.nextWordPeriodPs = wordPeriodPs(parameters, segment.channel);
            run.simulator.writeChannel(Channel::nearest(segment.channel));
            const bool relocked = run.runUntil(run.simulator.time() + runLimit, [&] { return logic.lockRises > rises; });
            check(relocked, "relock after the CHANNEL write to N " + label(segment.channel));
            if (!relocked) {
                complete = false;
                break;
            }
            const double write = logic.lastChannelWrite;
            const double relock = logic.lastLockRise;
            const double outEnableFall = firstEvent(logic, "out_en", 0, write) - write;
            const double readyFall = firstEvent(logic, "ready", 0, write) - write;
            const long early = countEvents(logic, "out_en", 1, write, relock) + countEvents(logic, "ready", 1, write, relock);
            check(outEnableFall <= fallLimit && readyFall <= fallLimit,
                  "out_en and ready low within 8 reference cycles of the CHANNEL write to N " + label(segment.channel) + " (" +
                      number(outEnableFall * 1e9) + " and " + number(readyFall * 1e9) + " ns)");
            check(early == 0, "out_en and ready held low from the CHANNEL write to N " + label(segment.channel) +
                                  " until lock returns (" + std::to_string(early) + " rises)");
            figure("retune_out_en_fall_ns_" + name, std::isinf(outEnableFall) ? -1 : outEnableFall * 1e9);
            figure("retune_ready_fall_ns_" + name, std::isinf(readyFall) ? -1 : readyFall * 1e9);
            figure("retune_unlocked_us_" + name, (relock - write) * 1e6);
        }

        const double relock = logic.lastLockRise;
        run.runUntil(relock + readyLimit, [&] { return statusView(run).all(); });
        const double readyRise = firstEvent(logic, "ready", 1, relock);
        const double detect = firstEvent(logic, "detect", 1, relock);
        const bool ready = readyRise <= relock + readyLimit && statusView(run).all();
        check(ready, "ready and STATUS dcc_ready within 5 us of lock " + where + " (" +
                         number((readyRise - relock) * 1e9) + " ns)");
        check(detect < readyRise, "detection again " + where + ", before ready");
        figure("retune_ready_ns_" + name, ready ? (readyRise - relock) * 1e9 : -1);
        if (!ready) {
            complete = false;
            break;
        }

        for (int code = 5; code <= 11; ++code) {
            run.simulator.writeRegister(registerDuty, code);
            run.runFor(codeHold);
            const RestorerOutputs out = logic.restorer();
            const double duty = BenchLogic::resetPs(out) / logic.wordPeriodPs * 100;
            const double error = duty - code * 6.25;
            const double bound = dutyBound(code, logic.wordPeriodPs);
            check(out.ready && std::abs(error) <= bound, "duty " + number(duty, "%.3f") + " % at code " + std::to_string(code) +
                                                               " " + where + ", " + number(error, "%+.3f") +
                                                               " points against a bound of " + number(bound, "%.3f"));
            figure("retune_duty_pct_" + name + "_code" + std::to_string(code), duty);
            worstError = std::max(worstError, std::abs(error));
        }
        const long falls = countEvents(logic, "ready", 0, readyRise, run.simulator.time());
        check(falls == 0, "ready held over the seven codes " + where);
        figure("retune_detect_period_" + name, logic.readRegister(registerDetect) & 63);
    }
    figure("retune_duty_error_pts", complete ? worstError : -1);

    const std::string path = timelinePath();
    std::ofstream file(path);
    file << "# event time_s value\n";
    double period = 0;
    for (const BenchLogic::Event& event : logic.timeline) {
        if (event.name == "channel_write")
            period = event.value;
        char line[96];
        std::snprintf(line, sizeof line, "%s %.12g %.12g\n", event.name.c_str(), event.time, event.value);
        file << line;
        // the word clock stops when the loop leaves lock and runs again at lock, period in ps
        if (event.name == "channel_write")
            std::snprintf(line, sizeof line, "word_off %.12g 0\n", event.time);
        else if (event.name == "lock" && event.value == 1)
            std::snprintf(line, sizeof line, "word_on %.12g %.12g\n", event.time, period);
        else
            continue;
        file << line;
    }
    file.close();
    check(bool(file), "timeline written to " + path);
}

// The stop starts a fraction of the way into one count window of the search. From reset release
// the band changes when the search starts and after every count but the last, and each window
// opens 32 reference cycles after the change before it.
double countGap(const Parameters& parameters, double channel, double stopLength, int window, double phase) {
    Run run(parameters);
    run.simulator.writeChannel(Channel::nearest(channel));
    run.simulator.run(run.simulator.resetRelease());
    for (int change = 0; change < window; ++change) {
        const int band = run.outputs().band;
        if (!run.runUntil(run.simulator.resetRelease() + 20e-6, [&] { return run.outputs().band != band; }))
            return -1;
    }
    const double stop = run.simulator.time() + (40 + 200 * phase) * run.period();
    run.simulator.stopReference(stop, stop + stopLength);
    run.simulator.run(stop + stopLength);

    const bool relocked = run.runUntil(stop + stopLength + runLimit, [&] { return run.logic.lockRises > 0; });
    if (!relocked)
        return -1;
    const double relockUs = (run.logic.lastLockRise - stop - stopLength) * 1e6;
    const int band = run.outputs().band;
    const long falls = run.logic.lockFalls;
    run.runFor(5e-6);
    const bool held = run.logic.lockFalls == falls && !run.outputs().calFail;
    const double miss = bandMiss(parameters, band, channel);
    if (!held || miss > parameters.referenceHz / 16)
        return -1;
    return relockUs;
}

void countGaps(const Parameters& parameters) {
    const double channel = 25.6;
    for (double stopLength : {100e-9, 3e-6}) {
        const std::string name = stopLength < 1e-6 ? "100ns" : "3us";
        double worst = 0;
        for (int window = 1; window <= 4; ++window) {
            for (double phase : {0.2, 0.7}) {
                const double relockUs = countGap(parameters, channel, stopLength, window, phase);
                check(relockUs >= 0 && relockUs <= lockLimit * 1e6,
                      "reference stopped " + name + " at " + number(phase, "%.1f") + " of count window " +
                          std::to_string(window) + ": lock on the nearest band at N 25p60 within 20 us of its return, held 5 us (" +
                          number(relockUs) + " us)");
                worst = relockUs < 0 || worst < 0 ? -1 : std::max(worst, relockUs);
            }
        }
        figure("gap_" + name + "_relock_us", worst);
    }
}

// A channel past an edge band's end of its control window, with the reference moved over one
// divider period in eight steps so that the count windows meet the divider at eight phases.
// Given a reach above zero, the edge band's curve is scaled about vmid until it reaches that far
// on the tested side, to try the edge band at the least reach of any band.
// A count reads the whole count below or above the band's vmid frequency, depending on the
// phase. With worstCount set, the curve is moved by under a count so that vmid sits 0.1 of a count
// over a whole count (band 0) or under one (band 15), where one of the eight phases reads 0.9 of a
// count toward the target.
void pastReach(const Parameters& measured, int edge, double reach, double pastHz, bool worstCount) {
    Parameters parameters = measured;
    BandPoints& band = parameters.bands[edge];
    if (reach > 0) {
        const double scale = reach / (edge == 0 ? band.highHz - band.midHz : band.midHz - band.lowHz);
        band.lowHz = band.midHz - (band.midHz - band.lowHz) * scale;
        band.highHz = band.midHz + (band.highHz - band.midHz) * scale;
        band.gainHzV *= scale;
    }
    if (worstCount) {
        const double countHz = parameters.referenceHz / 16;
        const double counts = band.midHz / countHz;
        const double shift = (std::floor(counts) + (edge == 0 ? 0.1 : 0.9) - counts) * countHz;
        band.lowHz += shift;
        band.midHz += shift;
        band.highHz += shift;
    }
    const double target = edge == 0 ? band.highHz + pastHz : band.lowHz - pastHz;
    const double channel = target / parameters.referenceHz;
    const std::string name = label(channel);
    const double bandReach = edge == 0 ? band.highHz - band.midHz : band.midHz - band.lowHz;
    const int phases = 8;
    const double dividerPeriod = 16 / band.midHz;
    int flagged = 0;
    long rises = 0;
    for (int phase = 0; phase < phases; ++phase) {
        Parameters moved = parameters;
        moved.referenceDelay += phase * dividerPeriod / phases;
        Run run(moved);
        run.simulator.writeChannel(Channel::nearest(channel));
        const bool failed = run.runUntil(run.simulator.resetRelease() + runLimit, [&] { return run.outputs().calFail; });
        run.simulator.run(run.simulator.resetRelease() + 240e-6);
        if (failed && run.outputs().calFail && run.outputs().band == edge)
            ++flagged;
        rises += run.logic.lockRises;
    }
    const std::string past = number(pastHz / 1e6, "%.0f");
    const std::string where = "N " + name + ", " + past + " MHz past band " + std::to_string(edge) + " with " +
                              number(bandReach / 1e6, "%.2f") + " MHz of reach at " + parameters.corner;
    check(flagged == phases, "cal_fail asserted and held on band " + std::to_string(edge) + " at " + where + ", at " +
                                 std::to_string(flagged) + " of " + std::to_string(phases) + " window phases");
    check(rises == 0, "no lock in 240 us of reset at any phase, " + where);
    const std::string suffix =
        "_band" + std::to_string(edge) + (reach > 0 ? "_least" : "") + (pastHz != 5e6 ? "_" + past + "mhz" : "");
    figure("past_reach_flagged_phases" + suffix, flagged);
    figure("past_reach_lock_reports" + suffix, rises);
}

// Every band pinned 4 MHz above N 25.6, inside the lock detector's bound, on band 8 by
// override, so the loop slips twice in about 1600 cycles after each lock.
void repeatedLoss(const Parameters& parameters) {
    const double channel = 25.6;
    Run run(pinned(parameters, channel * parameters.referenceHz + 4e6));
    run.simulator.overrideBand(8);
    run.simulator.writeChannel(Channel::nearest(channel));
    const bool failed = run.runUntil(run.simulator.resetRelease() + 120e-6, [&] { return run.outputs().calFail; });
    const long rises = run.logic.lockRises;
    run.simulator.run(run.simulator.resetRelease() + 240e-6);
    check(failed && run.outputs().calFail && !run.outputs().lock,
          "cal_fail asserted and held after a second loss of lock on band 8 with no CHANNEL write");
    check(rises == 2 && run.logic.lockRises == rises, "lock reported twice, then never again in 240 us (" +
                                                          std::to_string(run.logic.lockRises) + ")");
    figure("repeated_loss_lock_reports", run.logic.lockRises);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: lapel_logic_bench PARAMS SLOW_PARAMS\n");
        return 2;
    }
    try {
        const Parameters parameters = readParameters(argv[1]);
        const Parameters slow = readParameters(argv[2]);
        std::printf("parameters %s, corner %s\n", parameters.source.c_str(), parameters.corner.c_str());
        std::printf("slow parameters %s, corner %s\n", slow.source.c_str(), slow.corner.c_str());

        // channel midway between the two bands around N 25.6
        const double reference = parameters.referenceHz;
        const int middle = nearestBand(parameters, 25.6 * reference);
        const int other = parameters.bands[middle].midHz > 25.6 * reference ? middle + 1 : middle - 1;
        const double midway = Channel::nearest((parameters.bands[middle].midHz + parameters.bands[other].midHz) / 2 / reference).ratio();
        std::printf("midway channel N %.6f between bands %d and %d\n", midway, middle, other);

        for (double channel : {24.96, 25.6, 26.24, midway})
            resetToLock(parameters, channel);
        for (double channel : {22.0, 30.0})
            unreachable(parameters, channel);
        pinnedOff(parameters);
        referenceStops(parameters);
        referenceStopsStatus(parameters);
        countGaps(parameters);
        // The cases 2 MHz past the least reach, at the count's worst phase, pass unflagged at
        // some phases on limits taken from a reach 3 MHz larger.
        const double leastUp = leastReach({&slow, &parameters}, true);
        const double leastDown = leastReach({&slow, &parameters}, false);
        std::printf("least reach %.2f MHz up and %.2f MHz down\n", leastUp / 1e6, leastDown / 1e6);
        pastReach(slow, 0, 0, 5e6, false);
        pastReach(slow, 0, leastUp, 5e6, false);
        pastReach(slow, 15, 0, 5e6, false);
        pastReach(slow, 0, leastUp, 2e6, true);
        pastReach(slow, 15, leastDown, 2e6, true);
        repeatedLoss(parameters);
        retune(parameters);
        retuneDuty(parameters);
        skewSweep(parameters);
        const double heating = temperatureRamp(parameters, midway, -40, 125);
        const double cooling = temperatureRamp(parameters, midway, 125, -40);
        figure("temperature_reach_heating_mhz", heating);
        figure("temperature_reach_cooling_mhz", cooling);
        figure("temperature_reach_mhz", std::min(heating, cooling));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lapel_logic_bench: %s\n", error.what());
        return 1;
    }
    std::printf("failures = %d\n", failures);
    return 0;
}

#pragma once

#include "filter.h"
#include "oscillator.h"
#include "parameters.h"

#include <cstdint>
#include <deque>
#include <memory>
#include <vector>

namespace lapel {

struct LogicOutputs {
    bool pumpEnable = false;
    bool pumpHold = true;
    bool lock = false;
    bool calFail = false;
    int band = 8;
    int p = 0;
};

// duty-cycle restorer port of the logic, which the loop itself never drives
struct RestorerInputs {
    int cpi = 0;
    int crs = 0;
    bool fine = false;
    bool cal = false;
    int count = 0;

    bool operator==(const RestorerInputs& other) const {
        return cpi == other.cpi && crs == other.crs && fine == other.fine && cal == other.cal && count == other.count;
    }
};

struct RestorerOutputs {
    bool detect = false;
    int mux1 = 1;
    int mux2 = 1;
    int fineLoad = 0;
    bool halfStep = false;
    int trim = 0;
    bool outEnable = false;
    bool ready = false;
    bool calFail = false;
};

// the loop's logic as the simulator drives it; every setter evaluates the logic at once
class Logic {
public:
    virtual ~Logic() = default;
    virtual void setReset(bool asserted) = 0;
    virtual void setReference(bool level) = 0;
    virtual void setDivider(bool level) = 0;
    virtual void setWrite(bool write, int address, int data) = 0;
    virtual int readRegister(int address) = 0;
    virtual LogicOutputs outputs() const = 0;

    // tied low unless a bench models the restorer
    virtual void setRestorer(const RestorerInputs&) {}
    virtual RestorerOutputs restorer() const { return {}; }
};

// channel as the registers hold it, N = integer + fraction / 2^20
struct Channel {
    int integer;
    int fraction;

    double ratio() const { return integer + fraction / 1048576.0; }
    static Channel nearest(double ratio);
};

// oscillator phase at a reference edge, in whole cycles plus a fraction
struct PhaseSample {
    std::int64_t edge;
    double time;
    std::int64_t cycles;
    double fraction;
    double vctrl;
};

// phase lead in seconds over an ideal N times reference clock, positive when the oscillator is
// early, less its mean over the given samples
std::vector<double> phaseError(const std::vector<PhaseSample>& samples, const Channel& channel,
                               double referenceHz, std::size_t meanFrom, std::size_t meanTo);

class Simulator {
public:
    Simulator(const Parameters& parameters, Logic& logic);

    // reset released after this many reference cycles, then the writes, one a cycle
    void writeRegister(int address, int data);
    void writeChannel(const Channel& channel);
    void overrideBand(int band);

    // The reference stops at from and runs again at to, on its old time line. Its edges in
    // between reach neither the phase detector nor the logic, so the register port stops too.
    void stopReference(double from, double to);

    // Starts with vcp, vz and vctrl held at a voltage and no pump current. Once the logic has
    // enabled the pump and a few divider edges have passed, the reference is moved to lead the
    // next divider edge by the locked lead plus the step, and the pump is released.
    void startFrozen(double vctrl, double step);

    void run(double until);
    void runUntilLock(double until);

    double time() const { return time_; }
    double resetRelease() const { return resetRelease_; }
    double releaseTime() const { return releaseTime_; }
    bool released() const { return released_; }
    double lockTime() const { return lockTime_; }
    // last rise of pump_en with pump_hold low, and how often pump_hold has risen
    double loopStart() const { return loopStart_; }
    int holds() const { return holds_; }
    const LogicOutputs& outputs() const { return outputs_; }
    const FilterState& state() const { return state_; }
    int band() const { return outputs_.band; }

    void record(bool enabled) { recording_ = enabled; }
    const std::vector<PhaseSample>& samples() const { return samples_; }
    void clearSamples() { samples_.clear(); }

    // time with up or down high, and the whole time, since the last clear
    double detectorOnTime() const { return onTime_; }
    double detectorTime() const { return observedTime_; }
    void clearDetectorTime() { onTime_ = 0; observedTime_ = 0; }

    // reference lead of a locked loop at this vcp, from the charge balance of one cycle
    double lockedLead(double vcp) const;

private:
    enum class Event { ReferenceRise, ReferenceFall, DividerRise, DividerFall, DetectorReset, ResetRelease, Stop };

    const BandFit& fit(int band);
    void advanceTo(double target);
    double pumpCurrentNow() const;
    double integratePhase(const Filter::Segment& segment, int band, double from, double to);
    double frequencyAt(const Filter::Segment& segment, int band, double t);
    void applyOutputs();
    void onReferenceRise();
    void onReferenceFall();
    void onDividerRise();
    void onDividerFall();
    void detectorEdge(bool reference);
    void release();

    const Parameters& parameters_;
    Logic& logic_;
    Filter filter_;
    std::unique_ptr<BandFit> fits_[bandCount];
    double period_;

    double time_ = 0;
    FilterState state_;
    LogicOutputs outputs_;

    // reference timeline, edge k at referenceStart_ + k * period_
    double referenceStart_;
    std::int64_t nextReference_ = 0;
    double nextReferenceFall_;
    bool referenceHigh_ = false;
    double stopFrom_ = -1;
    double stopTo_ = -1;

    // oscillator and divider
    std::int64_t cycles_ = 0;
    double count_ = 0;
    int modulus_ = 16;
    bool modulusKnown_ = true;
    std::deque<double> dividerRises_;
    double dividerFall_;

    // detector
    bool up_ = false;
    bool down_ = false;
    double detectorReset_;

    // reset and register port
    double resetRelease_;
    bool resetAsserted_ = true;
    std::deque<std::pair<int, int>> writes_;
    bool writing_ = false;
    int cyclesSinceRelease_ = -1;

    // frozen start
    bool frozen_ = false;
    bool released_ = false;
    double frozenVoltage_ = 0;
    double step_ = 0;
    int dividerRisesEnabled_ = 0;
    double releaseTime_ = -1;

    double lockTime_ = -1;
    double loopStart_ = -1;
    int holds_ = 0;
    bool stopAtLock_ = false;
    bool recording_ = false;
    std::vector<PhaseSample> samples_;
    double onTime_ = 0;
    double observedTime_ = 0;
};

}  // namespace lapel

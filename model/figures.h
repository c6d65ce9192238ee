#pragma once

#include "loop.h"
#include "parameters.h"
#include "simulator.h"

#include <functional>
#include <memory>
#include <ostream>
#include <string>
#include <vector>

namespace lapel {

using LogicFactory = std::function<std::unique_ptr<Logic>()>;

struct LockRun {
    Channel channel;
    bool locked;
    double lockTime;   // from the release of reset
    double loopStart;  // pump released after the band search, from the release of reset
    int band;
    bool calFail;
    double vctrl;
};

// reset to lock with the band search, stopped at the limit
LockRun lockRun(const Parameters& parameters, Logic& logic, const Channel& channel, double limit);

struct TransientPoint {
    double time;  // from the release of reset
    double vctrl;
    int band;
    bool lock;
};

// The same reset-to-lock run, sampled once a reference period from the release of reset and run
// on past the lock to the stop time.
std::vector<TransientPoint> lockTransient(const Parameters& parameters, Logic& logic, const Channel& channel,
                                          double stop);

struct ChannelLoop {
    Channel channel;
    int band;
    double vlock;
    bool reaches;
    LinearLoop loop;
    double crossoverHz;
    double bandwidthHz;
    double phaseMarginDeg;
};

ChannelLoop channelLoop(const Parameters& parameters, const Channel& channel, int band);

// the channels of the lock runs: the given ones, then one midway between the two bands nearest
// their middle at vmid
std::vector<Channel> lockChannels(const Parameters& parameters, const std::vector<double>& channels);

// fractional-spur channels, N = 25 plus 0.5, 1, 2 and 3 MHz over the reference
std::vector<Channel> spurChannels(const Parameters& parameters);

// The band that the search chooses at a channel. The run ends as the loop is released, and the
// pump is held until then, so vctrl never leaves vmid and each band needs its frequency there alone.
int searchedBand(const Parameters& parameters, Logic& logic, const Channel& channel, double limit);

// every band that printFigures locks in, each once and in rising order: the searched band at each
// lock channel and the band nearest each spur channel at vmid
std::vector<int> lockingBands(const Parameters& parameters, const LogicFactory& factory,
                              const std::vector<double>& channels);

struct LockedRun {
    std::vector<PhaseSample> samples;
    double onFraction;
    double vctrlMean;
};

// a run that starts locked at the fitted lock voltage with the band forced, settles, then records
LockedRun lockedRun(const Parameters& parameters, Logic& logic, const Channel& channel, int band, double settle,
                    double length);

struct StepPoint {
    double time;
    double error;
};

// output phase lead over an ideal N times reference clock at each reference edge after the
// reference is advanced by the step, timed from that first edge. The ideal clock's phase is set
// by the last 64 edges, so an advanced reference reads negative at first.
std::vector<StepPoint> stepResponse(const Parameters& parameters, Logic& logic, const Channel& channel, int band,
                                    double vctrl, double step, double stop);

struct JitterShares {
    double modulator;
    double pump;
    double resistors;
    double reference;
    double oscillator;

    double total() const { return modulator + pump + resistors + reference + oscillator; }
};

// output timing densities in s^2/Hz, each through the loop, that the jitter estimate integrates
class JitterDensities {
public:
    JitterDensities(const Parameters& parameters, const LinearLoop& loop, const LockedRun& run);

    // Welch bins of the run's output phase, summed over the band
    double modulatorShare(double from, double to) const;
    // mean of the bins in [from, to], or their interpolation at hz when none lies there
    double modulator(double hz, double from, double to) const;

    double pump(double hz) const;
    double resistors(double hz) const;
    double reference(double hz) const;
    double oscillator(double hz) const;

private:
    const Parameters& parameters_;
    LinearLoop loop_;
    double onFraction_;
    double cycle_;
    double kelvin_;
    std::vector<double> bins_;
};

// shares in s^2 over 10 kHz to 50 MHz, the modulator's from the run's output phase
JitterShares jitterShares(const Parameters& parameters, const LinearLoop& loop, const LockedRun& run);

struct NoisePoint {
    double hz;
    JitterShares density;  // s^2/Hz
};

struct NoiseSpectrum {
    ChannelLoop loop;
    std::vector<NoisePoint> points;
};

// The densities at a channel as printFigures takes them (band from the band search, the locked
// run), on the points at which the shares are integrated. The modulator's value at a point is
// the mean of its bins in the point's share of the log grid.
NoiseSpectrum noiseSpectrum(const Parameters& parameters, const LogicFactory& factory, const Channel& channel);

// sideband of a phase tone at the frequency in the run's output phase, 20 log10(beta / 2) dBc
double spurDbc(const std::vector<PhaseSample>& samples, const Channel& channel, double referenceHz, double hz);

// oscillator phase noise L(df) in dBc/Hz, free running
double oscillatorPhaseNoise(const Parameters& parameters, double offsetHz);

// the worst of a channel's values: the one farthest from a centre, the least, or the largest
std::size_t farthestFrom(const std::vector<double>& values, double centre);
std::size_t least(const std::vector<double>& values);
std::size_t largest(const std::vector<double>& values);

// the slowest lock, where a run that never locked is slower than any that did
std::size_t slowestLock(const std::vector<LockRun>& runs);

// every figure, with detail lines
void printFigures(const Parameters& parameters, const LogicFactory& factory, const std::vector<double>& channels,
                  std::ostream& out);

}  // namespace lapel

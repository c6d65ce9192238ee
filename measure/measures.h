#pragma once

#include "waveform.h"

#include <string>
#include <vector>

namespace lapel {

struct DutyResult {
    double dutyPercent;
    double dutyMinPercent;
    double dutyMaxPercent;
    double periodPs;
    int cycles;
};

DutyResult measureDuty(const Waveform& wave, const std::string& signal, double level, Window window);

struct PeriodResult {
    double periodPs;
    double frequencyGhz;
    int cycles;
};

PeriodResult measurePeriod(const Waveform& wave, const std::string& signal, double level, Window window);

struct LockResult {
    double errorPs;
    double rmsPs;
    double worstPs;
    double refPeriodPs;
    int oscCycles;
};

// OSC is either a clock, with edges where it rises through the level, or a phase in cycles,
// with edges where it passes a whole number
enum class Oscillator { Clock, Phase };

LockResult measureLock(const Waveform& wave, const std::string& osc, const std::string& ref, double ratio,
                       double level, Window window, Oscillator form = Oscillator::Clock);

struct CountSetup {
    std::vector<std::string> codeColumns;
    int base = 16;
    // intervals between the code's DIV crossing and the interval's opening one; -1 reads the closing one
    int latency = 0;
    double level = 0;
    Window window{};
    int minimumCycles = 10;
};

struct CountResult {
    int errors;
    int checked;
    int minimum;
    int maximum;
};

CountResult measureCounts(const Waveform& wave, const std::string& osc, const std::string& div,
                          const CountSetup& setup);

struct StepResult {
    double stepPs;
    int sign;
    double phaseBeforePs;
    double phaseAfterPs;
};

StepResult measureStep(const Waveform& wave, const std::string& first, const std::string& second, double level,
                       double at, Window window);

double measureDelta(const Waveform& wave, const std::string& signal, Window window, double span);

double measureTone(const Waveform& wave, const std::string& signal, double frequency, Window window);

struct PhasePoint {
    double time;
    double error;
};

// output phase error in seconds at each rising REF edge in the window, the oscillator phase in cycles
// less RATIO cycles a reference period since the first edge, with time counted from the window's start
std::vector<PhasePoint> phaseTrajectory(const Waveform& wave, const std::string& phase, const std::string& ref,
                                        double ratio, double level, Window window);

// lines of "time error" in seconds, as lapel_model step prints them
std::vector<PhasePoint> readTrajectory(const std::string& path);
std::vector<PhasePoint> parseTrajectory(std::istream& in, const std::string& source);

struct AgreementResult {
    double errorPct;
    double worstTime;
    int points;
    double referenceStep;
    double modelStep;
};

// each trajectory less its mean over its last SETTLED points and divided by its own first point,
// so that each is a response to a unit step; then the largest difference over the reference's
// points inside the model's span, in percent of the step
AgreementResult measureAgreement(const std::vector<PhasePoint>& reference, const std::vector<PhasePoint>& model,
                                 int settled);

}  // namespace lapel

#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace lapel {

class ModelError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

constexpr int bandCount = 16;

// A band measured at vmid alone has fitted false and no low, high or gain, because the band search
// holds vctrl at vmid and only the bands that the loop locks in are measured across the window.
struct BandPoints {
    double lowHz;
    double midHz;
    double highHz;
    double gainHzV;
    bool fitted = true;
};

struct PumpPoints {
    double low;
    double mid;
    double high;
};

struct FilterValues {
    double r1;
    double c1;
    double c2;
    double r3;
    double c3;
};

struct PowerEntry {
    std::string block;
    double watts;
};

struct Parameters {
    std::string source;
    std::string corner;
    double vdd;
    double temperatureC;
    double referenceHz;

    double vcoLow;
    double vcoMid;
    double vcoHigh;
    BandPoints bands[bandCount];

    PumpPoints pumpUp;
    PumpPoints pumpDown;
    double pumpBleed;
    double pfdReset;
    FilterValues filter;
    double dividerDelay;
    double referenceDelay;

    // not a number where the file was read for the loop alone
    double noisePumpOn;
    double noisePumpOn10k;
    double noisePumpOff;
    double noisePumpOff10k;
    double noiseReference;
    double isfRms;
    double isfDc;
    double vcoNoise;
    double vcoFlickerCorner;
    double vcoChargeMax;

    std::vector<PowerEntry> power;
};

// the loop's keys alone serve fit and step, which read no noise
enum class Needed { Everything, Loop };

Parameters readParameters(const std::string& path, Needed needed = Needed::Everything);
Parameters parseParameters(const std::string& text, const std::string& source, Needed needed = Needed::Everything);

// up and down magnitudes at vcp, linear between the three measured points and beyond them
double pumpCurrent(const Parameters& parameters, const PumpPoints& points, double vcp);

}  // namespace lapel

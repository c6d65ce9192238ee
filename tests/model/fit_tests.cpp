#include "harness.h"

#include "oscillator.h"

using namespace harness;
using lapel::BandFit;

namespace {

lapel::Parameters typical() {
    return lapel::readParameters(caseFile("typical.params"));
}

}  // namespace

MODEL_TEST(fit_meets_the_measured_points) {
    const lapel::Parameters parameters = typical();
    for (int band : {0, 7, 15}) {
        const BandFit fit = lapel::fitBand(parameters, band);
        const lapel::BandPoints& points = parameters.bands[band];
        const std::string name = "band " + std::to_string(band);
        expectNear(fit.frequency(0.3), points.lowHz, 1e-3, name + " at vlo");
        expectNear(fit.frequency(0.6), points.midHz, 1e-3, name + " at vmid");
        expectNear(fit.frequency(0.9), points.highHz, 1e-3, name + " at vhi");
        expectNear(fit.gain(0.6), points.gainHzV, 1e-3, name + " slope at vmid");
    }
}

// band 8: f0 3.23452 GHz, k1 172.903 MHz/V, ends -54.74 and +45.12 MHz at -+0.3 V,
// so k2 = (ra + rb) / (2 * 0.09) and k3 = (rb - ra) / (2 * 0.027) with ra, rb the ends less k1 x
MODEL_TEST(fit_coefficients_by_hand) {
    const BandFit fit = lapel::fitBand(typical(), 8);
    const double ra = -54.74e6 + 172.903e6 * 0.3;
    const double rb = 45.12e6 - 172.903e6 * 0.3;
    expectNear(fit.k2, (ra + rb) / 0.18, 1, "k2");
    expectNear(fit.k3, (rb - ra) / 0.054, 1, "k3");
}

MODEL_TEST(fit_continues_as_lines) {
    const BandFit fit = lapel::fitBand(typical(), 4);
    expectNear(fit.frequency(0.2), fit.flo - 0.1 * fit.gain(0.3), 1e-3, "line below vlo");
    expectNear(fit.frequency(1.0), fit.fhi + 0.1 * fit.gain(0.9), 1e-3, "line above vhi");
    expectNear(fit.gain(1.1), fit.shi, 0, "slope above vhi");
    expect(fit.slo > fit.k1 && fit.shi < fit.k1, "the fit's slope falls from vlo to vhi");
}

MODEL_TEST(fit_voltage_inverts_frequency) {
    const BandFit fit = lapel::fitBand(typical(), 9);
    for (double v : {0.1, 0.35, 0.6, 0.77, 1.05})
        expectNear(fit.voltageAt(fit.frequency(v)), v, 1e-9, "vctrl back from f(" + std::to_string(v) + ")");
}

MODEL_TEST(fit_nearest_band_at_vmid) {
    const lapel::Parameters parameters = typical();
    expect(lapel::nearestBand(parameters, 3.2e9) == 9, "3.2 GHz is nearest band 9");
    expect(lapel::nearestBand(parameters, 3.125e9) == 11, "3.125 GHz is nearest band 11");
    expect(lapel::nearestBand(parameters, 4e9) == 0, "4 GHz is nearest band 0");
    expect(lapel::nearestBand(parameters, 2e9) == 15, "2 GHz is nearest band 15");
}

MODEL_TEST(fit_refuses_a_falling_band) {
    lapel::Parameters parameters = typical();
    parameters.bands[3].highHz = parameters.bands[3].midHz - 1e6;
    expectThrows([&] { lapel::fitBand(parameters, 3); }, "band 3 does not rise with vctrl", "a band that falls");
    parameters = typical();
    parameters.bands[3].lowHz = parameters.bands[3].midHz - 1e6;
    expectThrows([&] { lapel::fitBand(parameters, 3); }, "the fit of band 3 falls", "a cubic that turns over");
}

MODEL_TEST(fit_of_a_band_at_vmid_alone) {
    lapel::Parameters parameters = typical();
    parameters.bands[6].fitted = false;
    const BandFit fit = lapel::fitBand(parameters, 6);
    expect(!fit.fitted, "band 6 fitted");
    expectNear(fit.frequency(0.6), parameters.bands[6].midHz, 0, "band 6 at vmid");
    expectThrows([&] { fit.frequency(0.61); }, "band 6 was measured at vmid alone, and is asked at 0.61",
                 "band 6 away from vmid");
    expectThrows([&] { fit.gain(0.6); }, "band 6 was measured at vmid alone", "the gain of band 6");
    expectThrows([&] { fit.voltageAt(3.2e9); }, "band 6 was measured at vmid alone", "a voltage in band 6");
    expectThrows([&] { lapel::fittedBand(parameters, 6); }, "band 6 was measured at vmid alone",
                 "a fit across the window of band 6");
    expect(lapel::fittedBand(parameters, 7).fitted, "band 7 lost its fit");
}

#pragma once

#include <complex>
#include <functional>
#include <vector>

namespace rinft {

constexpr double pi = 3.14159265358979323846;

// Integration band of the jitter row
constexpr double band_low_hz = 10e3;
constexpr double band_high_hz = 40e6;

// Single-sideband phase noise L(f), as a power ratio per Hz
using PhaseNoise = std::function<double(double)>;

double from_dbc(double dbc);

// rms jitter = sqrt(2 * integral of L(f) df) / (2 pi f0)
double integrated_jitter_ps(const PhaseNoise& noise, double carrier_hz, double low_hz = band_low_hz,
                            double high_hz = band_high_hz);

// L(f) = f0^3 sigma^2 / f^2 (1 + fc / f) for white period jitter sigma per cycle and a 1/f corner fc
PhaseNoise free_ring_noise(double carrier_hz, double jitter_ps_per_cycle, double flicker_corner_hz);

// INJECTION AND TRACKING TRANSFERS
// Replacing one edge a reference cycle resets the ring's phase: the output keeps the ring's
// phase less its sample held over the cycle, and the reference's held sample.
double injection_ring_gain(double f_hz, double reference_hz);        // |1 - e^{-j pi f/fr} sinc(f/fr)|^2
double injection_reference_gain(double f_hz, double reference_hz);   // sinc^2(f/fr)
double tracking_ring_gain(double f_hz, double bandwidth_hz);         // f^2 / (f^2 + fbw^2)

// LINEARISED BANG-BANG LOOP
// A sign detector seeing a Gaussian input of rms sigma has the gain sqrt(2/pi)/sigma. With a
// step of delta a decision and decisions at rate fd, the loop's pole lies at
// -ln(1 - gain delta) fd / (2 pi).
double bang_bang_bandwidth_hz(double step_ps, double input_rms_ps, double decision_rate_hz);

// Bandwidth from the response to a step that decays towards zero: 1/(2 pi tau), tau being the
// time at which the error, averaged over a centred window, first falls to 1/e of the step.
double step_bandwidth_hz(const std::vector<double>& error, double step, double sample_period_s, int window);

// Jitter of an edge-time series sampled once a reference cycle, taken over the band by its
// spectrum. The series is cut to a power of two, and its mean and slope are removed.
double band_jitter_ps(const std::vector<double>& deviation_ps, double sample_period_s,
                      double low_hz = band_low_hz, double high_hz = band_high_hz);

void fft(std::vector<std::complex<double>>& data);

}

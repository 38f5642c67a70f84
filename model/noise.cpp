#include "noise.hpp"

#include <cmath>
#include <stdexcept>

namespace rinft {

double from_dbc(double dbc)
{
    return std::pow(10.0, dbc / 10.0);
}

// Trapezoids on a logarithmic grid, in the variable ln f
double integrated_jitter_ps(const PhaseNoise& noise, double carrier_hz, double low_hz, double high_hz)
{
    if (!(low_hz > 0 && high_hz > low_hz))
        throw std::invalid_argument("integration band must satisfy 0 < low < high");

    const int steps = 20000;
    double step = std::log(high_hz / low_hz) / steps;
    double area = 0.0;
    for (int index = 0; index <= steps; ++index) {
        double f = low_hz * std::exp(index * step);
        double weight = (index == 0 || index == steps) ? 0.5 : 1.0;
        area += weight * noise(f) * f * step;
    }
    return std::sqrt(2.0 * area) / (2 * pi * carrier_hz) * 1e12;
}

PhaseNoise free_ring_noise(double carrier_hz, double jitter_ps_per_cycle, double flicker_corner_hz)
{
    double sigma = jitter_ps_per_cycle * 1e-12;
    double white = carrier_hz * carrier_hz * carrier_hz * sigma * sigma;
    return [white, flicker_corner_hz](double f) { return white / (f * f) * (1.0 + flicker_corner_hz / f); };
}

// INJECTION AND TRACKING TRANSFERS

namespace {

double sinc(double x)
{
    return x == 0.0 ? 1.0 : std::sin(x) / x;
}

}

double injection_ring_gain(double f_hz, double reference_hz)
{
    double x = pi * f_hz / reference_hz;
    double held = sinc(x);
    return 1.0 - 2.0 * held * std::cos(x) + held * held;
}

double injection_reference_gain(double f_hz, double reference_hz)
{
    double held = sinc(pi * f_hz / reference_hz);
    return held * held;
}

double tracking_ring_gain(double f_hz, double bandwidth_hz)
{
    return f_hz * f_hz / (f_hz * f_hz + bandwidth_hz * bandwidth_hz);
}

// LINEARISED BANG-BANG LOOP

double bang_bang_bandwidth_hz(double step_ps, double input_rms_ps, double decision_rate_hz)
{
    double gain = std::sqrt(2.0 / pi) / input_rms_ps;
    double loop_gain = std::min(gain * step_ps, 0.999);
    return -std::log(1.0 - loop_gain) * decision_rate_hz / (2 * pi);
}

double step_bandwidth_hz(const std::vector<double>& error, double step, double sample_period_s, int window)
{
    if (error.size() < 2 || window < 1 || step == 0.0)
        throw std::invalid_argument("step response too short or step of zero");

    int half = window / 2;
    int size = static_cast<int>(error.size());
    for (int index = 0; index < size; ++index) {
        int first = std::max(0, index - half);
        int last = std::min(size - 1, index + half);
        double sum = 0.0;
        for (int sample = first; sample <= last; ++sample)
            sum += error[sample];
        double mean = sum / (last - first + 1);
        if (mean / step <= std::exp(-1.0)) {
            double tau = index * sample_period_s;
            if (tau <= 0)
                throw std::runtime_error("step response falls within its first sample");
            return 1.0 / (2 * pi * tau);
        }
    }
    throw std::runtime_error("step response never falls to 1/e of the step");
}

// Radix-2, in place
void fft(std::vector<std::complex<double>>& data)
{
    size_t size = data.size();
    for (size_t index = 1, reversed = 0; index < size; ++index) {
        size_t bit = size >> 1;
        for (; reversed & bit; bit >>= 1)
            reversed ^= bit;
        reversed ^= bit;
        if (index < reversed)
            std::swap(data[index], data[reversed]);
    }
    for (size_t length = 2; length <= size; length <<= 1) {
        std::complex<double> turn = std::polar(1.0, -2 * pi / length);
        for (size_t start = 0; start < size; start += length) {
            std::complex<double> factor = 1.0;
            for (size_t offset = 0; offset < length / 2; ++offset) {
                std::complex<double> even = data[start + offset];
                std::complex<double> odd = data[start + offset + length / 2] * factor;
                data[start + offset] = even + odd;
                data[start + offset + length / 2] = even - odd;
                factor *= turn;
            }
        }
    }
}

// Parseval: the variance in band is 2/n^2 times the power of the bins in it.
double band_jitter_ps(const std::vector<double>& deviation_ps, double sample_period_s, double low_hz,
                      double high_hz)
{
    size_t size = 1;
    while (size * 2 <= deviation_ps.size())
        size *= 2;
    if (size < 64)
        throw std::invalid_argument("edge-time series too short for a spectrum");

    // Least-squares line
    double middle = (size - 1) / 2.0;
    double mean = 0.0;
    double moment = 0.0;
    double spread = 0.0;
    for (size_t index = 0; index < size; ++index) {
        mean += deviation_ps[index];
        moment += (index - middle) * deviation_ps[index];
        spread += (index - middle) * (index - middle);
    }
    mean /= size;
    double slope = moment / spread;

    std::vector<std::complex<double>> spectrum(size);
    for (size_t index = 0; index < size; ++index)
        spectrum[index] = deviation_ps[index] - mean - slope * (index - middle);
    fft(spectrum);

    double resolution = 1.0 / (size * sample_period_s);
    double power = 0.0;
    for (size_t bin = 1; bin < size / 2; ++bin) {
        double f = bin * resolution;
        if (f >= low_hz && f <= high_hz)
            power += std::norm(spectrum[bin]);
    }
    return std::sqrt(2.0 * power) / size;
}

}

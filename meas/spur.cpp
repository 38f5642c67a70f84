#include "meas.hpp"

#include <algorithm>
#include <cmath>
#include <complex>

namespace {

constexpr double pi = 3.14159265358979323846;

// Fourier integral of a unit square wave over its high intervals, exact for piecewise
// constant signals, so no sampling grid or window function enters.
std::complex<double> fourier(const std::vector<Pulse>& highs, double f)
{
    const std::complex<double> j(0, 1);
    double omega = 2 * pi * f;
    double origin = highs.front().start;
    std::complex<double> sum = 0;
    for (const Pulse& high : highs)
        sum += std::exp(-j * omega * (high.start - origin)) - std::exp(-j * omega * (high.end - origin));
    return sum / (j * omega);
}

}

// The output is taken as the square wave that a limiting amplifier would make of it, so the
// spur is pure edge timing and any amplitude noise or modulation is ignored.
double spur_dbc(const std::vector<Pulse>& highs, double f0, double fref)
{
    if (highs.empty())
        throw MeasureError("no output period in the spur window");

    double carrier = std::abs(fourier(highs, f0));
    double lower = std::abs(fourier(highs, f0 - fref));
    double upper = std::abs(fourier(highs, f0 + fref));
    return 20 * std::log10(std::max(lower, upper) / carrier);
}

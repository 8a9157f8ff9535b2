// Crossings, eye width and the bathtub margin at the slicer input.
#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace reef {

std::vector<Crossing> find_crossings(const std::vector<double> &wave, double t0_ps, double dt_ps,
                                     double threshold_mv, double chord_mv) {
    std::vector<Crossing> crossings;
    for (std::size_t index = 0; index + 1 < wave.size(); ++index) {
        const double a = wave[index] - threshold_mv;
        const double b = wave[index + 1] - threshold_mv;
        if (!((a < 0 && b >= 0) || (a >= 0 && b < 0)))
            continue;
        const double fraction = a / (a - b);
        double slope = (b - a) / dt_ps;

        if (chord_mv > 0) {
            std::size_t before = index, after = index + 1;
            while (before > 0 && std::fabs(wave[before] - threshold_mv) < chord_mv)
                --before;
            while (after + 1 < wave.size() && std::fabs(wave[after] - threshold_mv) < chord_mv)
                ++after;
            const double rise = std::fabs(wave[before] - threshold_mv) + std::fabs(wave[after] - threshold_mv);
            slope = std::copysign(rise / ((after - before) * dt_ps), b - a);
        }
        crossings.push_back({t0_ps + (index + fraction) * dt_ps, slope});
    }
    return crossings;
}

double fold(double time_ps, double period_ps) {
    const double phase = std::fmod(time_ps, period_ps);
    return phase < 0 ? phase + period_ps : phase;
}

double wrap(double time_ps, double period_ps) {
    return fold(time_ps + period_ps / 2, period_ps) - period_ps / 2;
}

// Widest empty arc between the folded crossings. With no crossing there is no eye to bound.
Eye largest_gap(const std::vector<Crossing> &crossings, double period_ps) {
    Eye eye;
    if (crossings.empty())
        return eye;
    std::vector<double> phases;
    for (const Crossing &crossing : crossings)
        phases.push_back(fold(crossing.time_ps, period_ps));
    std::sort(phases.begin(), phases.end());
    phases.push_back(phases.front() + period_ps);

    for (std::size_t index = 0; index + 1 < phases.size(); ++index) {
        const double gap = phases[index + 1] - phases[index];
        if (gap > eye.width_ps) {
            eye.width_ps = gap;
            eye.centre_ps = fold(phases[index] + gap / 2, period_ps);
        }
    }
    eye.count = static_cast<int>(crossings.size());
    return eye;
}

double q_function(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

// BATHTUB
// Each crossing, taken at its phase d in (-UI, 0] before the sampling instant, closes the eye
// from the left with Q((x - d) / sigma) and from the right with Q((d + UI - x) / sigma), where
// sigma combines the random jitter with the voltage noise through the crossing's slope.

BathtubCurves::BathtubCurves(const std::vector<Crossing> &crossings, double sample_ps, double intervals,
                             double jitter_rms_ps, double noise_rms_mv, double period)
    : unit_intervals(intervals), period_ps(period) {
    for (const Crossing &crossing : crossings) {
        before.push_back(fold(crossing.time_ps - sample_ps, period_ps) - period_ps);
        const double slope = std::max(std::fabs(crossing.slope_mv_per_ps), 1e-9);
        const double voltage = noise_rms_mv / slope;
        sigma.push_back(std::sqrt(jitter_rms_ps * jitter_rms_ps + voltage * voltage));
    }
}

double BathtubCurves::left(double x) const {
    double sum = 0;
    for (std::size_t index = 0; index < before.size(); ++index)
        sum += q_function((x - before[index]) / sigma[index]);
    return sum / unit_intervals;
}

double BathtubCurves::right(double x) const {
    double sum = 0;
    for (std::size_t index = 0; index < before.size(); ++index)
        sum += q_function((before[index] + period_ps - x) / sigma[index]);
    return sum / unit_intervals;
}

Bathtub bathtub(const BathtubCurves &curves, double target_ber) {
    const double period_ps = curves.period();
    const double closed = -period_ps;
    if (curves.empty())
        return {closed, closed, 2 * closed / period_ps};

    // left edge: where the falling left bathtub meets the target
    double low = -period_ps, high = period_ps;
    if (curves.left(high) > target_ber)
        return {period_ps, -period_ps, 2 * closed / period_ps};
    for (int step = 0; step < 60; ++step) {
        const double middle = (low + high) / 2;
        (curves.left(middle) > target_ber ? low : high) = middle;
    }
    const double left = high;

    low = -period_ps;
    high = 2 * period_ps;
    if (curves.right(low) > target_ber)
        return {left, -period_ps, 2 * closed / period_ps};
    for (int step = 0; step < 60; ++step) {
        const double middle = (low + high) / 2;
        (curves.right(middle) > target_ber ? high : low) = middle;
    }
    const double right = low;

    const double distance = std::min(-left, right);
    return {left, right, 2 * distance / period_ps};
}

Bathtub bathtub(const std::vector<Crossing> &crossings, double sample_ps, double unit_intervals,
                double jitter_rms_ps, double noise_rms_mv, double target_ber, double period_ps) {
    return bathtub(BathtubCurves(crossings, sample_ps, unit_intervals, jitter_rms_ps, noise_rms_mv, period_ps),
                   target_ber);
}

}  // namespace reef

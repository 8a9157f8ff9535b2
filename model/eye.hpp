// Crossings, eye width and the bathtub margin at the slicer input.
#pragma once

#include <vector>

namespace reef {

struct Crossing {
    double time_ps;
    double slope_mv_per_ps;
};

struct Eye {
    double width_ps = 0;
    double centre_ps = 0;   // phase within the UI, same origin as the crossings
    int count = 0;
};

struct Bathtub {
    double left_ps;         // 1e-12 edges about the sampling instant
    double right_ps;
    double margin_ui;       // twice the smaller distance, in UI
};

// Crossings of a waveform sampled every dt from t0. With a chord, the slope is taken over the
// span where the waveform stays within the chord of the threshold, so a crossing that only
// grazes the threshold keeps a finite slope.
std::vector<Crossing> find_crossings(const std::vector<double> &wave, double t0_ps, double dt_ps,
                                     double threshold_mv, double chord_mv = 0);
double fold(double time_ps, double period_ps);
double wrap(double time_ps, double period_ps);
Eye largest_gap(const std::vector<Crossing> &crossings, double period_ps);
double q_function(double x);
Bathtub bathtub(const std::vector<Crossing> &crossings, double sample_ps, double unit_intervals,
                double jitter_rms_ps, double noise_rms_mv, double target_ber, double period_ps);

}  // namespace reef

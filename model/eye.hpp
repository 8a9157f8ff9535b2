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

// BER on each side of the sampling instant, x in ps from it
class BathtubCurves {
  public:
    BathtubCurves() = default;
    BathtubCurves(const std::vector<Crossing> &crossings, double sample_ps, double unit_intervals,
                  double jitter_rms_ps, double noise_rms_mv, double period_ps);
    bool empty() const { return before.empty() || unit_intervals <= 0; }
    double period() const { return period_ps; }
    double left(double x_ps) const;
    double right(double x_ps) const;

  private:
    std::vector<double> before, sigma;
    double unit_intervals = 0;
    double period_ps = 0;
};

Bathtub bathtub(const BathtubCurves &curves, double target_ber);
Bathtub bathtub(const std::vector<Crossing> &crossings, double sample_ps, double unit_intervals,
                double jitter_rms_ps, double noise_rms_mv, double target_ber, double period_ps);

}  // namespace reef

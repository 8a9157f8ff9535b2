// Block parameters measured at one corner and read by the link model.
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace reef {

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct DecisionPoint {
    double input_mv;
    double time_ps;
};

struct Params {
    std::string corner;
    std::string source;
    double step_dt_ps = 0;
    std::vector<double> victim_step;      // mV, slicer input less its value at t = 0
    std::vector<double> neighbour_step;   // mV
    double idle_output_mv = 0;
    double low_level_mv = 0;
    double noise_rms_mv = 0;
    std::vector<double> slicer_threshold_mv;  // 64 trim codes
    std::vector<DecisionPoint> decision_time;
    std::vector<double> deskew_delay_ps;  // 128 codes
    std::vector<double> clk_high_ps;      // 128 codes
    double clkb_rise_after_clk_fall_ps = 0;
};

constexpr int trim_codes = 64;
constexpr int deskew_codes = 128;
constexpr double step_cover_ps = 6000;

Params read_params(const std::string &path);
Params parse_params(const std::string &text, const std::string &name);

}  // namespace reef

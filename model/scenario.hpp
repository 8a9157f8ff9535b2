// One training run of the link: lanes, conditions, logic and the figures taken after it.
#pragma once

#include <array>
#include <memory>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "harness.hpp"

namespace reef {

constexpr double training_limit_ps = 100e6;   // 100 us of link time

struct LaneDraw {
    std::uint64_t seed = 2026;
    double skew_limit_ps = unit_interval_ps / 2;
    double offset_limit_mv = 40;               // untrimmed 3 sigma at the slicer input
};

std::vector<LaneSetup> draw_lanes(const LaneDraw &draw);

struct Scenario {
    Scenario(const Params &params, std::vector<LaneSetup> lanes, Conditions conditions, HarnessOptions options = {});

    bool train(std::uint32_t command = Registers::start);
    Codes codes(int lane) const;
    std::vector<bool> trained_lanes() const;
    int trained_count() const;
    LaneView view(int lane, const EyeSettings &settings = {}) const;
    WordCheck compare_words(double duration_ps);

    const Params &params;
    std::vector<LaneSetup> setup;
    std::unique_ptr<Link> link;
    std::unique_ptr<Harness> harness;
    bool done = false;
    double training_us = 0;
};

}  // namespace reef

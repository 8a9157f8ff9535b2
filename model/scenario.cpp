// One training run of the link: lanes, conditions, logic and the figures taken after it.
#include "scenario.hpp"

#include <algorithm>

namespace reef {

std::vector<LaneSetup> draw_lanes(const LaneDraw &draw) {
    Random random(draw.seed);
    std::vector<int> seeds;
    std::vector<LaneSetup> lanes(lane_count);
    for (int lane = 0; lane < lane_count; ++lane) {
        // distinct nonzero PRBS7 seeds
        int seed = 0;
        do
            seed = static_cast<int>(random.next() % 127) + 1;
        while (std::find(seeds.begin(), seeds.end(), seed) != seeds.end());
        seeds.push_back(seed);

        lanes[lane].seed = seed;
        lanes[lane].skew_ps = draw.skew_limit_ps * (2 * random.uniform() - 1);
        lanes[lane].frame_offset_bits = static_cast<int>(random.next() % frame_bits);
        for (double &value : lanes[lane].offset_mv)
            value = std::clamp(draw.offset_limit_mv / 3 * random.normal(), -draw.offset_limit_mv,
                               draw.offset_limit_mv);
    }
    return lanes;
}

Scenario::Scenario(const Params &parameters, std::vector<LaneSetup> lanes, Conditions conditions,
                   HarnessOptions options)
    : params(parameters), setup(lanes) {
    link = std::make_unique<Link>(params, std::move(lanes), conditions);
    harness = std::make_unique<Harness>(*link, options);
    harness->reset();
}

bool Scenario::train(std::uint32_t command) {
    done = harness->train(training_limit_ps, command);
    training_us = harness->training_ps() * 1e-6;
    // Let the last codes reach the lanes. The wait counts from the end of training, which the
    // harness sees one host_clk late through the registered STATUS read.
    const double end_ps = harness->training_start_ps() + harness->training_ps();
    harness->run_for(end_ps + 2 * code_latency_ps - harness->now());
    return done;
}

Codes Scenario::codes(int lane) const {
    Codes codes;
    codes.deskew = harness->deskew(lane);
    codes.trim = {harness->trim(lane, even), harness->trim(lane, odd)};
    return codes;
}

std::vector<bool> Scenario::trained_lanes() const {
    std::vector<bool> lanes(lane_count);
    for (int lane = 0; lane < lane_count; ++lane)
        lanes[lane] = harness->lane_trained(lane) && !harness->lane_failed(lane);
    return lanes;
}

int Scenario::trained_count() const {
    const std::vector<bool> lanes = trained_lanes();
    return static_cast<int>(std::count(lanes.begin(), lanes.end(), true));
}

LaneView Scenario::view(int lane, const EyeSettings &settings) const {
    std::vector<LaneSetup> lanes;
    for (int index = 0; index < link->lanes(); ++index)
        lanes.push_back(link->lane(index));
    return view_lane(params, lanes, link->conditions(), lane, codes(lane), settings);
}

WordCheck Scenario::compare_words(double duration_ps) {
    // wait for the far die to leave the marker and for the aligned words to come through
    harness->run_for(sideband_latency_ps + 100e3);
    harness->record_words(true);
    harness->run_for(duration_ps);
    harness->record_words(false);
    return check_words(*link, harness->received(), trained_lanes());
}

}  // namespace reef

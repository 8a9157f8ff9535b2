// Self-checking logic bench closed around the link model.
#include "bench.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "scenario.hpp"

namespace reef {

namespace {

constexpr double margin_limit_ui = 0.3;
constexpr double threshold_limit_mv = 12;
constexpr int code_limit = 2;
constexpr long bench_bits_per_lane = 100000;
constexpr double word_check_ps = 2e6;

struct Case {
    std::string name;
    std::vector<std::string> misses;
    std::string stage;               // prefix while a case has more than one training

    void expect(bool condition, const std::string &what) {
        if (!condition)
            misses.push_back(stage + what);
    }
};

std::string text(const char *format, double a, double b = 0, double c = 0) {
    char buffer[160];
    std::snprintf(buffer, sizeof buffer, format, a, b, c);
    return buffer;
}

std::uint64_t bench_noise_seed = Conditions{}.seed;   // set by logic_bench for every case

Conditions base_conditions() {
    Conditions conditions;
    conditions.marker = marker_word;
    conditions.seed = bench_noise_seed;
    return conditions;
}

std::vector<LaneSetup> nominal_lanes() { return draw_lanes(LaneDraw{}); }

// TRAINED LANES

// A lane left out of LANE_ENABLE is neither trained nor flagged.
void expect_trained(Case &result, Scenario &scenario, const std::vector<int> &unreachable = {},
                    std::uint32_t enabled = Registers::all_lanes) {
    result.expect(scenario.done, "train_done never rose");
    for (int lane = 0; lane < lane_count; ++lane) {
        const bool flagged = scenario.harness->lane_failed(lane);
        const bool trained = scenario.harness->lane_trained(lane);
        const bool should_fail = std::find(unreachable.begin(), unreachable.end(), lane) != unreachable.end();
        if (!((enabled >> lane) & 1)) {
            result.expect(!trained, text("disabled lane %.0f reported trained", lane));
            result.expect(!flagged, text("disabled lane %.0f reported failed", lane));
        } else if (should_fail)
            result.expect(flagged && !trained, text("lane %.0f not flagged", lane));
        else if (!trained || flagged)
            // a register read runs the clock, so the failed step is read only for the message
            result.expect(false, text("lane %.0f not trained (failed step %.0f)", lane,
                                      (scenario.harness->read_register(Registers::lane_eye + 4 * lane) >> 24) & 7));
    }
}

// Figures of a lane that did not train are not judged again: its flag already counts.
void expect_margin(Case &result, Scenario &scenario) {
    const std::vector<bool> trained = scenario.trained_lanes();
    for (int lane = 0; lane < lane_count; ++lane) {
        if (!trained[lane])
            continue;
        const LaneView view = scenario.view(lane, EyeSettings{40, 508, 2});
        result.expect(view.margin_ui() >= margin_limit_ui,
                      text("lane %.0f margin %.3f UI", lane, view.margin_ui()));
    }
}

void expect_no_errors(Case &result, Scenario &scenario) {
    const std::vector<bool> trained = scenario.trained_lanes();
    const std::vector<ErrorCount> counts = count_errors(*scenario.link, bench_bits_per_lane);
    for (int lane = 0; lane < lane_count; ++lane)
        result.expect(!trained[lane] || counts[lane].errors == 0,
                      text("lane %.0f made %.0f errors in %.0f bits", lane, counts[lane].errors, counts[lane].bits));
}

WordCheck expect_words(Case &result, Scenario &scenario) {
    const std::vector<bool> trained = scenario.trained_lanes();
    const WordCheck check = scenario.compare_words(word_check_ps);
    for (int lane = 0; lane < lane_count; ++lane) {
        if (!trained[lane])
            continue;
        result.expect(check.locked[lane], text("lane %.0f rx_word matches no frame sent", lane));
        if (check.locked[lane])
            result.expect(check.bit_errors[lane] == 0 && check.words[lane] >= 100,
                          text("lane %.0f rx_word %.0f bit errors in %.0f words", lane, check.bit_errors[lane],
                               check.words[lane]));
    }
    result.expect(check.frame_spread == 0,
                  text("lanes hand over frames up to %.0f frames apart", check.frame_spread));
    std::printf("%s_word_frame_spread = %ld\n", result.name.c_str(), check.frame_spread);
    return check;
}

// A case with no word equal to its frame has no latency to print, so it fails instead.
void print_latency(Case &result, const WordCheck &check) {
    result.expect(check.latency_words > 0, "no rx_word equal to its frame, so no latency");
    if (check.latency_words == 0)
        return;
    std::printf("%s_rx_latency_min_ns = %.3f\n", result.name.c_str(), check.latency_min_ps * 1e-3);
    std::printf("%s_rx_latency_max_ns = %.3f\n", result.name.c_str(), check.latency_max_ps * 1e-3);
}

// skew that puts the far die's eye centre (or, with half a UI added, its crossing) at a code
double skew_for(const Params &params, const Link &link, int code, double shift_ps) {
    return wrap(params.deskew_delay_ps[code] - link.cursor_ps() + shift_ps, unit_interval_ps);
}

// CASES

Case nominal(const Params &params, int &lanes_trained) {
    Case result{"nominal"};
    Scenario scenario(params, nominal_lanes(), base_conditions());
    scenario.train();
    lanes_trained = scenario.trained_count();
    expect_trained(result, scenario);
    expect_margin(result, scenario);
    print_latency(result, expect_words(result, scenario));
    expect_no_errors(result, scenario);
    std::printf("nominal_training_us = %.4g\n", scenario.training_us);
    return result;
}

Case unreachable(const Params &params, const std::string &name, int lane, double offset_mv, double noise_mv,
                 int &flagged) {
    Case result{name};
    std::vector<LaneSetup> lanes = nominal_lanes();
    lanes[lane].offset_mv = {offset_mv, offset_mv};
    lanes[lane].extra_noise_mv = noise_mv;
    Scenario scenario(params, lanes, base_conditions());
    scenario.train();
    expect_trained(result, scenario, {lane});
    flagged += scenario.harness->lane_failed(lane) ? 1 : 0;
    return result;
}

// An offset past the trim range by more than the whole signal leaves the slicer stuck.
double stuck_offset_mv(const Params &params) {
    double reach = 0;
    for (double threshold : params.slicer_threshold_mv)
        reach = std::max(reach, std::fabs(threshold));
    double swing = 0;
    for (double value : params.victim_step)
        swing = std::max(swing, std::fabs(value));
    return reach + swing + std::fabs(params.low_level_mv) + 100;
}

Case clock_absent(const Params &params) {
    Case result{"clock_absent"};
    HarnessOptions options;
    options.clock_present = false;
    Scenario scenario(params, nominal_lanes(), base_conditions(), options);
    scenario.train();
    result.expect(scenario.harness->clock_lost(), "clock_lost not asserted");
    result.expect(scenario.harness->read_register(Registers::lane_enable) == Registers::all_lanes,
                  "the register block does not answer");
    for (int lane = 0; lane < lane_count; ++lane)
        result.expect(scenario.harness->lane_failed(lane) && !scenario.harness->lane_trained(lane),
                      text("lane %.0f not flagged", lane));
    return result;
}

Case word_offsets(const Params &params) {
    Case result{"word_offsets"};
    std::vector<LaneSetup> lanes = nominal_lanes();
    for (int lane = 0; lane < lane_count; ++lane)
        lanes[lane].frame_offset_bits = lane;
    Scenario scenario(params, lanes, base_conditions());
    scenario.train();
    expect_trained(result, scenario);
    expect_words(result, scenario);
    return result;
}

// Lanes whose framing at the far die differs by zero to two whole frames and some bits.
Case frame_offsets(const Params &params) {
    Case result{"frame_offsets"};
    std::vector<LaneSetup> lanes = nominal_lanes();
    for (int lane = 0; lane < lane_count; ++lane)
        lanes[lane].frame_offset_bits = frame_bits * (lane % 3) + (5 * lane) % frame_bits;
    Scenario scenario(params, lanes, base_conditions());
    scenario.train();
    expect_trained(result, scenario);
    expect_words(result, scenario);
    long largest_delay = 0;
    for (int lane = 0; lane < lane_count; ++lane)
        largest_delay = std::max<long>(
            largest_delay, (scenario.harness->read_register(Registers::lane_codes + 4 * lane) >> 29) & 3);
    std::printf("frame_offsets_largest_frame_delay = %ld\n", largest_delay);
    return result;
}

Case crossing_codes(const Params &params) {
    Case result{"crossing_codes"};
    const int targets[] = {0, 32, 64, 96, 127};
    std::vector<LaneSetup> lanes = nominal_lanes();
    Link probe(params, lanes, base_conditions());
    for (int lane = 0; lane < lane_count; ++lane)
        lanes[lane].skew_ps = skew_for(params, probe, targets[lane % 5], unit_interval_ps / 2);
    Scenario scenario(params, lanes, base_conditions());
    scenario.train();
    expect_trained(result, scenario);
    const std::vector<bool> trained = scenario.trained_lanes();
    for (int lane = 0; lane < lane_count; ++lane) {
        if (!trained[lane])
            continue;
        const LaneView view = scenario.view(lane, EyeSettings{40, 508, 2});
        const int chosen = scenario.codes(lane).deskew;
        result.expect(std::abs(chosen - view.best_deskew) <= code_limit,
                      text("lane %.0f chose code %.0f against the eye centre at %.0f", lane, chosen, view.best_deskew));
        result.expect(view.margin_ui() >= margin_limit_ui, text("lane %.0f margin %.3f UI", lane, view.margin_ui()));
    }
    return result;
}

void expect_thresholds(Case &result, Scenario &scenario) {
    const std::vector<bool> trained = scenario.trained_lanes();
    double worst = 0;
    for (int lane = 0; lane < lane_count; ++lane) {
        if (!trained[lane])
            continue;
        const LaneView view = scenario.view(lane, EyeSettings{40, 508, 2});
        for (int slicer : {even, odd}) {
            const double miss = view.slicer[slicer].threshold_mv - view.slicer[slicer].vertical_centre_mv;
            worst = std::max(worst, std::fabs(miss));
            result.expect(std::fabs(miss) <= threshold_limit_mv,
                          text("lane %.0f slicer %.0f threshold %.1f mV from the eye centre", lane, slicer, miss));
        }
    }
    std::printf("%s_threshold_miss_mv = %.2f\n", result.name.c_str(), worst);
}

// offsets of 0, +-30 and +-80 mV, eye centre at code 64
std::vector<LaneSetup> offset_lanes(const Params &params) {
    const double values[] = {0, 30, -30, 80, -80};
    std::vector<LaneSetup> lanes = nominal_lanes();
    Link probe(params, lanes, base_conditions());
    for (int lane = 0; lane < lane_count; ++lane) {
        lanes[lane].offset_mv = {values[lane % 5], values[lane % 5]};
        lanes[lane].skew_ps = skew_for(params, probe, 64, 0);
    }
    return lanes;
}

Case offsets(const Params &params) {
    Case result{"offsets"};
    Scenario scenario(params, offset_lanes(params), base_conditions());
    scenario.train();
    expect_trained(result, scenario);
    expect_thresholds(result, scenario);
    std::printf("offsets_training_us = %.4g\n", scenario.training_us);
    return result;
}

// The clock sits 20 ps late while the sequencer is in its trim step.
Case clock_error_trim(const Params &params) {
    Case result{"clock_error_trim"};
    Scenario scenario(params, nominal_lanes(), base_conditions());
    bool seen = false;
    scenario.harness->observer = [&](Harness &harness) {
        const bool trimming = harness.training_step() == static_cast<int>(Registers::trim_step);
        seen |= trimming;
        scenario.link->conditions().clock_error_ps = trimming ? 20 : 0;
    };
    scenario.train();
    scenario.harness->observer = nullptr;
    scenario.link->conditions().clock_error_ps = 0;
    result.expect(seen, "the trim step was never seen");
    expect_trained(result, scenario);
    expect_thresholds(result, scenario);
    expect_margin(result, scenario);
    return result;
}

// Drift from the cold end at high supply to the hot end at low supply. The clock path delay is
// 12 % short of nominal at training and 12 % long after the drift, about the spread of inverter
// delay over supply and temperature alone, and every even slicer offset moves up by 10 mV and
// every odd one down by 10 mV.
Case drift(const Params &params) {
    Case result{"drift_retrain"};
    Conditions conditions = base_conditions();
    conditions.clock_delay_scale = 0.88;
    Scenario scenario(params, nominal_lanes(), conditions);
    scenario.train();
    result.stage = "first training: ";
    expect_trained(result, scenario);
    result.stage = "after retraining: ";

    scenario.link->conditions().clock_delay_scale = 1.12;
    for (int lane = 0; lane < lane_count; ++lane) {
        scenario.link->lane(lane).offset_mv[even] += 10;
        scenario.link->lane(lane).offset_mv[odd] -= 10;
    }
    scenario.harness->count_errors(true);
    scenario.harness->run_for(10e6);
    scenario.harness->count_errors(false);
    long drift_errors = 0;
    for (const ErrorCount &count : scenario.harness->errors())
        drift_errors += count.errors;
    std::printf("drift_errors_before_retraining = %ld\n", drift_errors);
    double drift_margin = 1;
    for (int lane = 0; lane < lane_count; ++lane)
        drift_margin = std::min(drift_margin, scenario.view(lane, EyeSettings{40, 508, 2}).margin_ui());
    std::printf("drift_margin_before_retraining_ui = %.4f\n", drift_margin);

    const bool retrained = scenario.train(Registers::retrain);
    result.expect(retrained, "retraining did not finish");
    expect_trained(result, scenario);
    expect_margin(result, scenario);
    expect_no_errors(result, scenario);
    return result;
}

// Lane 15 is left out of a second training, after which it must stay in divider reset.
Case disabled_lane(const Params &params) {
    Case result{"disabled_lane"};
    constexpr int disabled = 15;
    constexpr std::uint32_t enabled = Registers::all_lanes & ~(1u << disabled);
    constexpr double held_ps = 2e6;
    Scenario scenario(params, nominal_lanes(), base_conditions());
    scenario.train();
    result.stage = "first training: ";
    expect_trained(result, scenario);
    result.stage = "second training: ";

    scenario.harness->write_register(Registers::lane_enable, enabled);
    double released_ps = -1;
    scenario.harness->observer = [&](Harness &harness) {
        if (!harness.div_reset(disabled))
            released_ps = harness.now();
    };
    scenario.train();
    const double end_ps = scenario.harness->training_start_ps() + scenario.harness->training_ps();
    scenario.harness->run_for(end_ps + held_ps - scenario.harness->now());
    scenario.harness->observer = nullptr;

    expect_trained(result, scenario, {}, enabled);
    result.expect(released_ps < end_ps, text("lane %.0f div_reset seen low %.3g us after train_done", disabled,
                                             (released_ps - end_ps) * 1e-6));
    return result;
}

// Each measurement takes SETTLE + 17 logic_clk cycles while the step time-outs stay fixed. None of
// these lanes needs the retry sweep at tt, so the deskew step fits its 30 us up to a SETTLE of about
// 90, and 59 is the smallest value at which a step runs out (refine and band search, 10 us).
Case settle_timeout(const Params &params) {
    Case result{"settle_timeout"};
    constexpr std::uint32_t settle_cycles = 59;
    Scenario scenario(params, offset_lanes(params), base_conditions());
    scenario.harness->write_register(Registers::settle, settle_cycles);
    scenario.train();
    expect_trained(result, scenario);
    std::printf("settle_timeout_training_us = %.4g\n", scenario.training_us);
    return result;
}

// Every lane starts each step in the same enable period. At SETTLE = 16, the smallest value that
// covers a code's path into the lane, a measurement ends before the engine's pipeline has written
// the next codes of the last lanes in its rotation, so those results must wait for them.
Case simultaneous_start(const Params &params) {
    constexpr std::uint32_t smallest_settle = 16;
    Case result{"simultaneous_start"};
    Scenario scenario(params, offset_lanes(params), base_conditions());
    scenario.harness->write_register(Registers::settle, smallest_settle);
    scenario.train();
    expect_trained(result, scenario);
    expect_thresholds(result, scenario);
    std::printf("simultaneous_start_training_us = %.4g\n", scenario.training_us);
    return result;
}

constexpr int refine_step = 4;

// Runs the harness until the sequencer has been in the given step for the given time.
void run_into_step(Scenario &scenario, int step, double after_ps) {
    double entered_ps = -1;
    const double limit_ps = scenario.harness->now() + 60e6;
    while (scenario.harness->now() < limit_ps) {
        scenario.harness->run_for(host_period_ps);
        if (scenario.harness->training_step() != step)
            continue;
        if (entered_ps < 0)
            entered_ps = scenario.harness->now();
        if (scenario.harness->now() - entered_ps >= after_ps)
            return;
    }
}

// A retrain that comes while the band searches run restarts every lane from the sweep, and what the
// engine held for the old search (a result, next codes, a pass in its pipeline) must not reach the
// new one.
Case retrain_in_band(const Params &params) {
    Case result{"retrain_in_band"};
    constexpr double into_refine_ps = 2.5e6;
    Scenario scenario(params, offset_lanes(params), base_conditions());
    scenario.train();
    result.stage = "first training: ";
    expect_trained(result, scenario);
    result.stage = "after the retrain: ";

    scenario.harness->write_register(Registers::control, Registers::retrain);
    run_into_step(scenario, refine_step, into_refine_ps);
    result.expect(scenario.harness->training_step() == refine_step, "the band search was never reached");
    result.expect(scenario.train(Registers::retrain), "retraining did not finish");
    expect_trained(result, scenario);
    expect_thresholds(result, scenario);
    expect_no_errors(result, scenario);
    std::printf("retrain_in_band_training_us = %.4g\n", scenario.training_us);
    return result;
}

// Lane 15 is left out of a retrain that comes while the band searches run, so its search is cut
// short, and it is enabled again for the training after.
Case lane_reenabled(const Params &params) {
    Case result{"lane_reenabled"};
    constexpr int lane = 15;
    constexpr double into_refine_ps = 2.5e6;
    Scenario scenario(params, offset_lanes(params), base_conditions());
    scenario.harness->write_register(Registers::control, Registers::start);
    run_into_step(scenario, refine_step, into_refine_ps);
    scenario.harness->write_register(Registers::lane_enable, Registers::all_lanes & ~(1u << lane));
    result.expect(scenario.train(Registers::retrain), "the training without the lane did not finish");
    scenario.harness->write_register(Registers::lane_enable, Registers::all_lanes);
    result.expect(scenario.train(Registers::retrain), "the training after enabling did not finish");
    expect_trained(result, scenario);
    expect_thresholds(result, scenario);
    return result;
}

// The refine step's time-out is cut to 3 us, which ends it in the band searches with every lane's
// search cut short, and the next training at the usual time-out must not see what was left.
Case refine_timeout(const Params &params) {
    Case result{"refine_timeout"};
    constexpr std::uint8_t refine_timeout_register = 0x0B;
    constexpr std::uint32_t short_cycles = 300;
    constexpr std::uint32_t usual_cycles = 1000;
    Scenario scenario(params, offset_lanes(params), base_conditions());
    scenario.harness->write_register(refine_timeout_register, short_cycles);
    scenario.train();
    int flagged = 0;
    for (int index = 0; index < lane_count; ++index)
        flagged += scenario.harness->lane_failed(index) ? 1 : 0;
    result.expect(flagged == lane_count, text("%.0f lanes flagged after the short time-out, not all", flagged));
    scenario.harness->write_register(refine_timeout_register, usual_cycles);
    result.expect(scenario.train(Registers::retrain), "the training after the time-out did not finish");
    expect_trained(result, scenario);
    expect_thresholds(result, scenario);
    return result;
}

// Each lane's word clock sits at its own phase of the 4 ns word period, and lanes 2, 7 and 12 lose
// one word_clk cycle 4 us into the deskew step, as a deskew code change can make the divider do.
Case word_clk_slip(const Params &params) {
    Case result{"word_clk_slip"};
    const int slipping[] = {2, 7, 12};
    constexpr double slip_after_ps = 4e6;
    HarnessOptions options;
    for (int lane = 0; lane < lane_count; ++lane)
        options.word_clk_delay_ps[lane] = 250.0 * lane;
    Scenario scenario(params, nominal_lanes(), base_conditions(), options);
    bool armed = false;
    scenario.harness->observer = [&](Harness &harness) {
        if (armed || harness.training_step() != static_cast<int>(Registers::deskew_step))
            return;
        armed = true;
        for (int lane : slipping)
            harness.lose_word_clk_cycle(lane, harness.now() + slip_after_ps);
    };
    scenario.train();
    scenario.harness->observer = nullptr;

    for (int lane : slipping)
        result.expect(scenario.harness->word_clk_cycles_lost(lane) == 1,
                      text("lane %.0f lost %.0f word_clk cycles", lane, scenario.harness->word_clk_cycles_lost(lane)));
    expect_trained(result, scenario);
    expect_words(result, scenario);
    expect_no_errors(result, scenario);
    std::printf("word_clk_slip_training_us = %.4g\n", scenario.training_us);
    return result;
}

// The deskew line drops a word_clk edge only when its code moves, so every lane here loses one
// word_clk cycle 20 ns after its code crosses the coarse boundaries at 16 and 32 in the deskew
// sweep. That puts each loss inside the settling of the measurement the code change starts.
Case word_clk_slips(const Params &params) {
    Case result{"word_clk_slips"};
    const std::array<int, 2> slip_codes{16, 32};
    constexpr double slip_delay_ps = 20e3;
    HarnessOptions options;
    for (int lane = 0; lane < lane_count; ++lane)
        options.word_clk_delay_ps[lane] = 250.0 * lane;
    Scenario scenario(params, nominal_lanes(), base_conditions(), options);

    std::array<int, lane_count> driven;
    driven.fill(-1);
    std::array<int, lane_count> slips{};
    scenario.harness->observer = [&](Harness &harness) {
        if (harness.training_step() != static_cast<int>(Registers::deskew_step))
            return;
        for (int lane = 0; lane < lane_count; ++lane) {
            const int code = harness.deskew(lane);
            if (code == driven[lane])
                continue;
            const int previous = driven[lane];
            driven[lane] = code;
            if (slips[lane] < static_cast<int>(slip_codes.size()) && previous == slip_codes[slips[lane]] - 2 &&
                code == slip_codes[slips[lane]]) {
                harness.lose_word_clk_cycle(lane, harness.now() + slip_delay_ps);
                ++slips[lane];
            }
        }
    };
    scenario.train();
    scenario.harness->observer = nullptr;

    for (int lane = 0; lane < lane_count; ++lane)
        result.expect(scenario.harness->word_clk_cycles_lost(lane) == static_cast<int>(slip_codes.size()),
                      text("lane %.0f lost %.0f word_clk cycles", lane, scenario.harness->word_clk_cycles_lost(lane)));
    expect_trained(result, scenario);
    expect_thresholds(result, scenario);
    expect_words(result, scenario);
    expect_no_errors(result, scenario);
    std::printf("word_clk_slips_training_us = %.4g\n", scenario.training_us);
    return result;
}

// Slicer offsets beyond about +130 or -220 mV leave the first sweep without a passing code for
// that slicer, and above about +250 or -330 mV the lanes still train but their thresholds end well
// away from the eye centre. The offsets below sit near the middle of each span. The first retry
// takes the sign that the ones density points to, and on this eye that is the right one, so no
// lane here needs the third sweep.
struct RetrySlicer {
    int lane;
    Slicer slicer;
    double offset_mv;
};

constexpr double retry_high_mv = 190;
constexpr double retry_low_mv = -280;
constexpr int trim_up_half = 16;         // sign and magnitude
constexpr int trim_down_half = 32 + 16;

const RetrySlicer retry_slicers[] = {
    {2, even, retry_high_mv},  {5, odd, retry_high_mv},  {8, even, retry_low_mv},
    {11, odd, retry_low_mv},   {14, even, retry_high_mv}, {14, odd, retry_low_mv},
};

// The deskew step drives trim 0 in its first sweep and a nonzero trim only for a retry, so each
// change to a nonzero code during the step starts one more sweep.
Case retry(const Params &params) {
    Case result{"retry"};
    std::vector<LaneSetup> lanes = nominal_lanes();
    std::array<std::array<int, 2>, lane_count> wanted{};
    std::array<bool, lane_count> retrying{};
    for (const RetrySlicer &entry : retry_slicers) {
        lanes[entry.lane].offset_mv[entry.slicer] = entry.offset_mv;
        wanted[entry.lane][entry.slicer] = entry.offset_mv > 0 ? trim_down_half : trim_up_half;
        retrying[entry.lane] = true;
    }
    Scenario scenario(params, lanes, base_conditions());

    std::array<int, lane_count> sweeps;
    sweeps.fill(1);
    std::array<std::array<int, 2>, lane_count> driven{}, swept{};
    scenario.harness->observer = [&](Harness &harness) {
        for (int lane = 0; lane < lane_count; ++lane) {
            const std::array<int, 2> codes{harness.trim(lane, even), harness.trim(lane, odd)};
            if (codes == driven[lane])
                continue;
            driven[lane] = codes;
            if ((codes[even] || codes[odd]) &&
                harness.training_step() == static_cast<int>(Registers::deskew_step)) {
                ++sweeps[lane];
                swept[lane] = codes;
            }
        }
    };
    scenario.train();
    scenario.harness->observer = nullptr;

    expect_trained(result, scenario);
    expect_thresholds(result, scenario);
    for (int lane = 0; lane < lane_count; ++lane) {
        const int expected = retrying[lane] ? 2 : 1;
        result.expect(sweeps[lane] == expected, text("lane %.0f took %.0f deskew sweeps", lane, sweeps[lane]));
        if (retrying[lane] && sweeps[lane] > 1)
            result.expect(swept[lane] == wanted[lane], text("lane %.0f swept again at trim codes %.0f and %.0f",
                                                            lane, swept[lane][even], swept[lane][odd]));
    }

    std::printf("retry_training_us = %.4g\n", scenario.training_us);
    for (int lane = 0; lane < lane_count; ++lane)
        if (retrying[lane])
            std::printf("retry_lane_%d_deskew_sweeps = %d\n", lane, sweeps[lane]);
    return result;
}

}  // namespace

int logic_bench(const Params &params, std::uint64_t noise_seed) {
    bench_noise_seed = noise_seed;
    std::vector<Case> cases;
    int lanes_trained = 0;
    int flagged = 0;

    cases.push_back(nominal(params, lanes_trained));
    cases.push_back(unreachable(params, "closed_eye", 5, 0, 150, flagged));
    cases.push_back(unreachable(params, "stuck_zero", 3, stuck_offset_mv(params), 0, flagged));
    cases.push_back(unreachable(params, "stuck_one", 9, -stuck_offset_mv(params), 0, flagged));
    cases.push_back(clock_absent(params));
    cases.push_back(word_offsets(params));
    cases.push_back(frame_offsets(params));
    cases.push_back(crossing_codes(params));
    cases.push_back(offsets(params));
    cases.push_back(clock_error_trim(params));
    cases.push_back(drift(params));
    cases.push_back(disabled_lane(params));
    cases.push_back(settle_timeout(params));
    cases.push_back(word_clk_slip(params));
    cases.push_back(word_clk_slips(params));
    cases.push_back(retry(params));
    cases.push_back(simultaneous_start(params));
    cases.push_back(retrain_in_band(params));
    cases.push_back(lane_reenabled(params));
    cases.push_back(refine_timeout(params));

    int failures = 0;
    for (const Case &result : cases) {
        if (result.misses.empty()) {
            std::printf("case %s: pass\n", result.name.c_str());
            continue;
        }
        ++failures;
        std::printf("case %s: FAIL (%zu checks)\n", result.name.c_str(), result.misses.size());
        const std::size_t shown = std::min<std::size_t>(result.misses.size(), 6);
        for (std::size_t index = 0; index < shown; ++index)
            std::printf("case %s:   %s\n", result.name.c_str(), result.misses[index].c_str());
    }
    std::printf("cases = %zu\n", cases.size());
    std::printf("failures = %d\n", failures);
    std::printf("lanes_trained = %d\n", lanes_trained);
    std::printf("unreachable_lanes_flagged = %d\n", flagged);
    return 0;
}

}  // namespace reef

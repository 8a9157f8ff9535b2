// Command line of the REEF link model.
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <limits>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench.hpp"
#include "scenario.hpp"

using namespace reef;

namespace {

struct Arguments {
    std::string mode;
    std::string params;
    std::map<std::string, std::string> options;

    bool has(const std::string &name) const { return options.count(name) > 0; }
    double number(const std::string &name, double fallback) const {
        if (!has(name))
            return fallback;
        const std::string &text = options.at(name);
        std::size_t used = 0;
        double value = 0;
        try {
            value = std::stod(text, &used);
        } catch (const std::exception &) {
            used = 0;
        }
        if (used != text.size() || !std::isfinite(value))
            throw std::invalid_argument("--" + name + " '" + text + "' is not a number");
        return value;
    }
    int code(const std::string &name, int limit) const {
        const double value = number(name, -1);
        if (value != std::floor(value) || value < 0 || value >= limit)
            throw std::invalid_argument("--" + name + " must be an integer from 0 to " + std::to_string(limit - 1));
        return static_cast<int>(value);
    }
    std::uint64_t whole(const std::string &name, std::uint64_t fallback) const {
        if (!has(name))
            return fallback;
        const std::string &text = options.at(name);
        const auto digit = [](char c) { return c >= '0' && c <= '9'; };
        unsigned long long value = 0;
        bool valid = !text.empty() && std::all_of(text.begin(), text.end(), digit);
        if (valid) {
            try {
                value = std::stoull(text);
            } catch (const std::exception &) {
                valid = false;
            }
        }
        if (!valid)
            throw std::invalid_argument("--" + name + " '" + text + "' must be a whole number from 0 to 2^64 - 1");
        return value;
    }
};

Arguments parse(int argc, char **argv) {
    if (argc < 3)
        throw std::invalid_argument("usage: reef_model run|deck|eye|bench PARAMS [--name value ...]");
    Arguments arguments{argv[1], argv[2], {}};
    for (int index = 3; index < argc; ++index) {
        const std::string word = argv[index];
        if (word.rfind("--", 0) != 0 || index + 1 >= argc)
            throw std::invalid_argument("option '" + word + "' needs the form --name value");
        arguments.options[word.substr(2)] = argv[++index];
    }
    return arguments;
}

void print_assumptions(const Params &params) {
    std::printf("# parameters: corner %s, %s\n", params.corner.c_str(), params.source.c_str());
    std::printf("# assumed: random jitter 4 ps rms on data and 4 ps rms on clock, voltage noise %.3g mV rms, "
                "BER target 1e-12\n",
                params.noise_rms_mv);
}

// PLOT OUTPUTS

constexpr double bathtub_step_ps = 2;

struct CodeChange {
    double time_ps;
    int lane;
    Codes codes;
};

std::FILE *open_output(const std::string &path) {
    std::FILE *file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error(path + ": cannot be written");
    return file;
}

void describe_run(std::FILE *file, const Arguments &arguments, const Params &params, std::uint64_t seed) {
    std::fprintf(file, "run reef_model %s %s seed %llu\n", arguments.mode.c_str(), arguments.params.c_str(),
                 static_cast<unsigned long long>(seed));
    std::fprintf(file, "corner %s\nsource %s\n", params.corner.c_str(), params.source.c_str());
}

void close_output(std::FILE *file, const std::string &path) {
    const bool failed = std::ferror(file);
    if (std::fclose(file) != 0 || failed)
        throw std::runtime_error(path + ": write failed");
}

// Keeps every change of the codes reef_top drives, as it drives them.
void follow_codes(Harness &harness, std::vector<CodeChange> &changes) {
    std::array<Codes, lane_count> last;
    for (Codes &codes : last)
        codes = {-1, {-1, -1}};
    harness.observer = [&changes, last](Harness &logic) mutable {
        for (int lane = 0; lane < lane_count; ++lane) {
            const Codes now{logic.deskew(lane), {logic.trim(lane, even), logic.trim(lane, odd)}};
            if (now.deskew == last[lane].deskew && now.trim == last[lane].trim)
                continue;
            last[lane] = now;
            changes.push_back({logic.now(), lane, now});
        }
    };
}

void write_trace(const std::string &path, const std::vector<CodeChange> &changes, double start_ps,
                 double training_us, const Arguments &arguments, const Params &params, std::uint64_t seed) {
    std::FILE *file = open_output(path);
    std::fprintf(file, "# codes driven by reef_top, time from the host_clk edge that takes the start write\n");
    describe_run(file, arguments, params, seed);
    std::fprintf(file, "training_us %.6f\n", training_us);
    std::fprintf(file, "# code time_us lane deskew trim_even trim_odd\n");
    for (const CodeChange &change : changes)
        std::fprintf(file, "code %.6f %d %d %d %d\n", (change.time_ps - start_ps) * 1e-6, change.lane,
                     change.codes.deskew, change.codes.trim[even], change.codes.trim[odd]);
    close_output(file, path);
}

void write_bathtub(std::FILE *file, int lane, const LaneView &view) {
    const char *names[] = {"even", "odd"};
    for (int slicer : {even, odd}) {
        const SlicerView &side = view.slicer[slicer];
        std::fprintf(file, "margin %d %s %.4f %.4f %.6f\n", lane, names[slicer], side.tub.left_ps,
                     side.tub.right_ps, side.tub.margin_ui);
    }
    for (int slicer : {even, odd}) {
        const BathtubCurves &curves = view.slicer[slicer].curves;
        const int points = static_cast<int>(2 * unit_interval_ps / bathtub_step_ps);
        for (int index = 0; index <= points; ++index) {
            const double phase = -unit_interval_ps + index * bathtub_step_ps;
            std::fprintf(file, "point %d %s %.1f %.6e %.6e\n", lane, names[slicer], phase, curves.left(phase),
                         curves.right(phase));
        }
    }
}

// LINK AT ONE CORNER

int run(const Arguments &arguments, const Params &params) {
    const long bits_per_lane = static_cast<long>(arguments.number("bits-per-lane", 1e6));
    LaneDraw draw;
    draw.seed = static_cast<std::uint64_t>(arguments.number("seed", 2026));
    Conditions conditions;
    conditions.marker = marker_word;

    print_assumptions(params);
    Scenario scenario(params, draw_lanes(draw), conditions);
    std::vector<CodeChange> changes;
    if (arguments.has("trace"))
        follow_codes(*scenario.harness, changes);
    scenario.train();
    scenario.harness->observer = nullptr;
    std::printf("train_done = %d\n", scenario.done ? 1 : 0);
    std::printf("training_us = %.4g\n", scenario.training_us);
    std::printf("lanes_trained = %d\n", scenario.trained_count());

    // codes left by an unfinished training give no trained margin to report
    if (!scenario.done) {
        std::fprintf(stderr, "reef_model: training did not finish within %.0f us\n", training_limit_ps * 1e-6);
        return 3;
    }
    if (arguments.has("trace"))
        write_trace(arguments.options.at("trace"), changes, scenario.harness->training_start_ps(),
                    scenario.training_us, arguments, params, draw.seed);

    const std::vector<bool> trained = scenario.trained_lanes();
    for (int lane = 0; lane < lane_count; ++lane)
        if (!trained[lane])
            std::printf("# lane %d failed in training step %u (skew %.1f ps, offsets %.1f and %.1f mV)\n", lane,
                        (scenario.harness->read_register(Registers::lane_eye + 4 * lane) >> 24) & 7,
                        scenario.setup[lane].skew_ps, scenario.setup[lane].offset_mv[even],
                        scenario.setup[lane].offset_mv[odd]);
    double margin = std::numeric_limits<double>::infinity();
    double eye = std::numeric_limits<double>::infinity();
    const EyeSettings settings{40, 508, 1};
    std::FILE *tub = nullptr;
    if (arguments.has("bathtub")) {
        tub = open_output(arguments.options.at("bathtub"));
        std::fprintf(tub, "# BER either side of each slicer's sampling instant at the trained codes, phase in ps\n");
        describe_run(tub, arguments, params, draw.seed);
        std::fprintf(tub, "target %.3g\n", target_ber);
        std::fprintf(tub, "# margin lane slicer left_ps right_ps margin_ui\n");
        std::fprintf(tub, "# point lane slicer phase_ps ber_left ber_right\n");
    }
    for (int lane = 0; lane < lane_count; ++lane) {
        const Codes codes = scenario.codes(lane);
        const LaneView view = scenario.view(lane, settings);
        if (tub)
            write_bathtub(tub, lane, view);
        std::printf("lane%d_deskew = %d\nlane%d_trim_even = %d\nlane%d_trim_odd = %d\n", lane, codes.deskew, lane,
                    codes.trim[even], lane, codes.trim[odd]);
        std::printf("lane%d_eye_width_ui = %.4f\nlane%d_margin_ui = %.4f\n", lane, view.eye_width_ui(), lane,
                    view.margin_ui());
        margin = std::min(margin, view.margin_ui());
        eye = std::min(eye, view.eye_width_ui());
    }
    if (tub)
        close_output(tub, arguments.options.at("bathtub"));
    std::printf("eye_width_ui = %.4f\n", eye);
    std::printf("margin_ui = %.4f\n", margin);

    const WordCheck words = scenario.compare_words(2e6);
    long word_errors = 0, words_compared = 0;
    for (int lane = 0; lane < lane_count; ++lane) {
        if (!trained[lane])
            continue;
        word_errors += words.locked[lane] ? words.bit_errors[lane] : frame_bits;
        words_compared += words.words[lane];
    }
    std::printf("rx_words_compared = %ld\nrx_word_bit_errors = %ld\n", words_compared, word_errors);

    const std::vector<ErrorCount> counts = count_errors(*scenario.link, bits_per_lane);
    long errors = 0, fewest = bits_per_lane;
    for (int lane = 0; lane < lane_count; ++lane) {
        if (!trained[lane])
            continue;
        errors += counts[lane].errors;
        fewest = std::min(fewest, counts[lane].bits);
    }
    std::printf("bits_per_lane = %ld\n", fewest);
    std::printf("error_estimate_bits = %ld\n", errors);

    return 0;
}

// EYE OF ONE LANE
// The lane deck's pattern: victim PRBS7 from 0x01 between neighbours from 0x2A and 0x55.

std::vector<LaneSetup> deck_lanes() {
    std::vector<LaneSetup> lanes(3);
    lanes[0].seed = 0x2A;
    lanes[1].seed = 0x01;
    lanes[2].seed = 0x55;
    return lanes;
}

void print_deck_eye(const Params &params, const Conditions &conditions, const Codes &codes,
                    const EyeSettings &settings) {
    const LaneView view = view_lane(params, deck_lanes(), conditions, 1, codes, settings);
    std::printf("eye_width_even_ui = %.4f\neye_width_odd_ui = %.4f\n", view.slicer[even].eye.width_ps / unit_interval_ps,
                view.slicer[odd].eye.width_ps / unit_interval_ps);
    std::printf("eye_width_ui = %.4f\n", view.eye_width_ui());
    std::printf("threshold_even_mv = %.3f\nthreshold_odd_mv = %.3f\n", view.slicer[even].threshold_mv,
                view.slicer[odd].threshold_mv);
}

// The lane deck's three lanes take lanes 0 to 2 of the link, with no skew and no offset, and the
// logic trains all 16. The codes of lane 1 are the ones the transistor lane runs on.
int deck(const Arguments &arguments, const Params &params) {
    std::vector<LaneSetup> lanes = draw_lanes(LaneDraw{});
    const std::vector<LaneSetup> deck = deck_lanes();
    for (int lane = 0; lane < 3; ++lane) {
        lanes[lane] = deck[lane];
        for (int other = 3; other < lane_count; ++other)
            if (lanes[other].seed == deck[lane].seed)
                lanes[other].seed = 0x7F - lane;
    }
    Conditions conditions;
    conditions.marker = marker_word;
    conditions.clock_phase_ps = arguments.number("clock-phase-ps", 0);

    Scenario scenario(params, lanes, conditions);
    scenario.train();
    std::printf("train_done = %d\n", scenario.done ? 1 : 0);
    std::printf("lane_trained = %d\n", scenario.trained_lanes()[1] ? 1 : 0);
    const Codes codes = scenario.codes(1);
    std::printf("deskew = %d\ntrim_even = %d\ntrim_odd = %d\n", codes.deskew, codes.trim[even], codes.trim[odd]);
    print_deck_eye(params, conditions, codes, EyeSettings{});
    return scenario.done && scenario.trained_lanes()[1] ? 0 : 3;
}

int eye(const Arguments &arguments, const Params &params) {
    const std::vector<LaneSetup> lanes = deck_lanes();
    Conditions conditions;
    conditions.clock_phase_ps = arguments.number("clock-phase-ps", 0);
    const Codes codes{arguments.code("deskew", deskew_codes),
                      {arguments.code("trim-even", trim_codes), arguments.code("trim-odd", trim_codes)}};
    const EyeSettings settings{static_cast<int>(arguments.number("settle-bits", 60)),
                               static_cast<int>(arguments.number("bits", 340)), 1};
    if (settings.settle_bits < 0 || settings.bits < 16)
        throw std::invalid_argument("--bits must be at least 16 and --settle-bits not negative");

    print_deck_eye(params, conditions, codes, settings);
    if (arguments.has("threshold-mv")) {
        const double threshold = arguments.number("threshold-mv", 0);
        std::printf("eye_width_at_threshold_ui = %.4f\n", eye_width_at(params, lanes, conditions, 1, threshold, settings));
    }
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    const std::clock_t started = std::clock();
    try {
        const Arguments arguments = parse(argc, argv);
        const Params params = read_params(arguments.params);
        int status = 0;
        if (arguments.mode == "run")
            status = run(arguments, params);
        else if (arguments.mode == "deck")
            status = deck(arguments, params);
        else if (arguments.mode == "eye")
            status = eye(arguments, params);
        else if (arguments.mode == "bench") {
            const std::uint64_t seed = arguments.whole("noise-seed", Conditions{}.seed);
            if (arguments.has("noise-seed"))
                std::printf("# noise seed %llu\n", static_cast<unsigned long long>(seed));
            status = logic_bench(params, seed);
        } else
            throw std::invalid_argument("unknown mode '" + arguments.mode + "'");
        std::printf("model_cpu_seconds = %.2f\n", double(std::clock() - started) / CLOCKS_PER_SEC);
        return status;
    } catch (const std::exception &error) {
        std::fflush(stdout);
        std::fprintf(stderr, "reef_model: %s\n", error.what());
        return 2;
    }
}

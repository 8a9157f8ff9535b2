// Reader of the reef-params file.
#include "params.hpp"

#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace reef {

namespace {

struct Reader {
    std::string name;
    int line_number = 0;
    std::string key;

    [[noreturn]] void fail(const std::string &reason) const {
        std::ostringstream message;
        message << name;
        if (line_number > 0)
            message << ":" << line_number;
        if (!key.empty())
            message << ": " << key;
        message << ": " << reason;
        throw ParamError(message.str());
    }

    double number(const std::string &token) const {
        std::size_t used = 0;
        double value = 0;
        try {
            value = std::stod(token, &used);
        } catch (const std::exception &) {
            fail("'" + token + "' is not a number");
        }
        if (used != token.size())
            fail("'" + token + "' is not a number");
        if (!std::isfinite(value))
            fail("'" + token + "' is not finite");
        return value;
    }

    int count(const std::string &token) const {
        const double value = number(token);
        if (value != std::floor(value) || value < 1)
            fail("count '" + token + "' is not a positive integer");
        return static_cast<int>(value);
    }

    void expect_size(const std::vector<std::string> &tokens, std::size_t size) const {
        if (tokens.size() != size)
            fail("expected " + std::to_string(size - 1) + " value(s), found " +
                 std::to_string(tokens.size() - 1));
    }

    std::vector<double> table(const std::vector<std::string> &tokens, int expected) const {
        if (tokens.size() < 2)
            fail("missing count");
        const int size = count(tokens[1]);
        if (expected > 0 && size != expected)
            fail("count is " + std::to_string(size) + ", expected " + std::to_string(expected));
        if (static_cast<int>(tokens.size()) - 2 != size)
            fail("count says " + std::to_string(size) + " values, found " +
                 std::to_string(tokens.size() - 2));
        std::vector<double> values;
        for (std::size_t index = 2; index < tokens.size(); ++index)
            values.push_back(number(tokens[index]));
        return values;
    }
};

}  // namespace

Params parse_params(const std::string &text, const std::string &name) {
    Reader reader{name, 0, ""};
    Params params;
    std::set<std::string> seen;
    std::istringstream stream(text);
    std::string line;
    bool format_seen = false;

    while (std::getline(stream, line)) {
        ++reader.line_number;
        reader.key.clear();
        const auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;)
            tokens.push_back(word);
        if (tokens.empty())
            continue;

        const std::string &key = tokens[0];
        reader.key = key;
        if (!format_seen && key != "format")
            reader.fail("the first item must be 'format reef-params 1'");
        if (!seen.insert(key).second)
            reader.fail("given twice");

        if (key == "format") {
            reader.expect_size(tokens, 3);
            if (tokens[1] != "reef-params" || tokens[2] != "1")
                reader.fail("unknown format '" + tokens[1] + " " + tokens[2] + "'");
            format_seen = true;
        } else if (key == "corner") {
            reader.expect_size(tokens, 2);
            params.corner = tokens[1];
        } else if (key == "source") {
            reader.expect_size(tokens, 2);
            if (tokens[1] != "schematic" && tokens[1] != "extracted")
                reader.fail("must be schematic or extracted");
            params.source = tokens[1];
        } else if (key == "step_dt_ps") {
            reader.expect_size(tokens, 2);
            params.step_dt_ps = reader.number(tokens[1]);
            if (params.step_dt_ps <= 0)
                reader.fail("must be positive");
        } else if (key == "victim_step") {
            params.victim_step = reader.table(tokens, 0);
        } else if (key == "neighbour_step") {
            params.neighbour_step = reader.table(tokens, 0);
        } else if (key == "idle_output_mv") {
            reader.expect_size(tokens, 2);
            params.idle_output_mv = reader.number(tokens[1]);
        } else if (key == "low_level_mv") {
            reader.expect_size(tokens, 2);
            params.low_level_mv = reader.number(tokens[1]);
        } else if (key == "noise_rms_mv") {
            reader.expect_size(tokens, 2);
            params.noise_rms_mv = reader.number(tokens[1]);
            if (params.noise_rms_mv < 0)
                reader.fail("must not be negative");
        } else if (key == "slicer_threshold_mv") {
            params.slicer_threshold_mv = reader.table(tokens, trim_codes);
        } else if (key == "decision_time") {
            if (tokens.size() < 2)
                reader.fail("missing count");
            const int size = reader.count(tokens[1]);
            if (static_cast<int>(tokens.size()) != 2 + 2 * size)
                reader.fail("count says " + std::to_string(size) + " pairs, found " +
                            std::to_string(tokens.size() - 2) + " values");
            for (int index = 0; index < size; ++index) {
                const double input = reader.number(tokens[2 + 2 * index]);
                const double time = reader.number(tokens[3 + 2 * index]);
                if (input <= 0 || time <= 0)
                    reader.fail("inputs and times must be positive");
                if (!params.decision_time.empty() && input <= params.decision_time.back().input_mv)
                    reader.fail("inputs must ascend");
                params.decision_time.push_back({input, time});
            }
        } else if (key == "deskew_delay_ps") {
            params.deskew_delay_ps = reader.table(tokens, deskew_codes);
        } else if (key == "clk_high_ps") {
            params.clk_high_ps = reader.table(tokens, deskew_codes);
        } else if (key == "clkb_rise_after_clk_fall_ps") {
            reader.expect_size(tokens, 2);
            params.clkb_rise_after_clk_fall_ps = reader.number(tokens[1]);
        } else {
            reader.fail("unknown key");
        }
    }

    // REQUIRED ITEMS
    reader.line_number = 0;
    const char *required[] = {"format", "corner", "source", "step_dt_ps", "victim_step",
                              "neighbour_step", "idle_output_mv", "low_level_mv",
                              "noise_rms_mv", "slicer_threshold_mv", "decision_time",
                              "deskew_delay_ps", "clk_high_ps", "clkb_rise_after_clk_fall_ps"};
    for (const char *key : required) {
        reader.key = key;
        if (!seen.count(key))
            reader.fail("missing");
    }

    // COVERAGE
    for (const auto *step : {&params.victim_step, &params.neighbour_step}) {
        reader.key = step == &params.victim_step ? "victim_step" : "neighbour_step";
        if ((step->size() - 1) * params.step_dt_ps < step_cover_ps)
            reader.fail("covers less than 6 ns");
    }
    reader.key = "clk_high_ps";
    for (double high : params.clk_high_ps)
        if (high <= 0 || high >= 1000)
            reader.fail("high time outside one clock period");
    return params;
}

Params read_params(const std::string &path) {
    std::ifstream file(path);
    if (!file)
        throw ParamError(path + ": cannot be opened");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_params(text.str(), path);
}

}  // namespace reef

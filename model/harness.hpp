// The Verilated reef_top closed around the analog lanes.
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <memory>
#include <queue>
#include <string>
#include <vector>

#include "divider.hpp"
#include "lane.hpp"

class Vreef_top;
class VerilatedContext;

namespace reef {

constexpr int lane_count = 16;
constexpr double host_period_ps = 10000;   // 100 MHz
constexpr double logic_period_ps = 4000;   // 250 MHz
constexpr double code_latency_ps = 16 * unit_interval_ps;

// REGISTER MAP
// Addresses and fields as the register map in doc/datasheet.rst gives them.
struct Registers {
    static constexpr std::uint8_t control = 0x00;
    static constexpr std::uint32_t start = 1u << 0;
    static constexpr std::uint32_t retrain = 1u << 1;
    static constexpr std::uint8_t status = 0x01;
    static constexpr std::uint32_t busy = 1u << 0;
    static constexpr int step_shift = 4;
    static constexpr std::uint32_t step_mask = 7;
    static constexpr std::uint32_t deskew_step = 2;
    static constexpr std::uint32_t trim_step = 3;
    static constexpr std::uint8_t lane_enable = 0x02;
    static constexpr std::uint32_t all_lanes = 0xffff;
    static constexpr std::uint8_t settle = 0x06;          // logic_clk cycles before each measurement
    static constexpr std::uint8_t lane_codes = 0x40;      // lane l at 0x40 + 4l, frame delay in 30:29
    static constexpr std::uint8_t lane_eye = 0x42;        // lane l at 0x42 + 4l, failed step in 26:24
};

constexpr std::uint16_t marker_word = 0xED14;   // far_pattern 2, bit 0 first

struct ErrorCount {
    long bits = 0;
    long errors = 0;
};

struct ReceivedWord {
    double time_ps;
    std::array<std::uint16_t, lane_count> words;
};

struct HarnessOptions {
    bool clock_present = true;
    double logic_clk_phase_ps = 700;   // logic_clk rising edge after the far-end clock edge
    std::array<double, lane_count> word_clk_delay_ps{};   // lane_word_clk and lane_word of each lane
};

class Harness {
  public:
    Harness(Link &link, HarnessOptions options = {});
    ~Harness();

    double now() const { return time_ps; }
    void reset();
    void write_register(std::uint8_t address, std::uint32_t data);
    std::uint32_t read_register(std::uint8_t address);   // one host_clk of latency, so it runs the clock
    void run_for(double duration_ps);

    // runs until train_done rises; returns false on the time limit
    bool train(double limit_ps, std::uint32_t command = Registers::start);
    double training_ps() const { return done_ps - start_ps; }
    double training_start_ps() const { return start_ps; }

    bool train_done() const;
    int training_step() const;
    bool clock_lost() const;
    bool lane_trained(int lane) const;
    bool lane_failed(int lane) const;
    bool div_reset(int lane) const;
    int deskew(int lane) const;
    int trim(int lane, int slicer) const;
    int far_pattern() const;

    // lane's divider drops one word_clk cycle, the first word launched at or after time_ps
    void lose_word_clk_cycle(int lane, double time_ps) { dividers[lane].lose_cycle(time_ps); }
    int word_clk_cycles_lost(int lane) const { return dividers[lane].cycles_lost(); }

    void record_words(bool on) { recording = on; }
    void count_errors(bool on) { counting = on; }
    const std::vector<ErrorCount> &errors() const { return error_counts; }
    std::function<void(Harness &)> observer;     // called after every evaluation
    const std::vector<ReceivedWord> &received() const { return words_seen; }

  private:
    enum class Kind { host_rise, host_fall, logic_rise, logic_fall, word_rise, word_fall };
    struct Event {
        double time_ps;
        Kind kind;
        int lane;
        std::uint8_t word;
        long generation;
        bool operator>(const Event &other) const { return time_ps > other.time_ps; }
    };
    void step(const Event &event);
    void advance_lanes(double until_ps);
    void lane_cycle(int lane);
    void evaluate();
    void follow_outputs();
    void run_to(double time_ps);
    void next_event();

    Link &link;
    HarnessOptions options;
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vreef_top> top;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events;
    double time_ps = 0;
    double lanes_until_ps = 0;
    std::array<WordDivider, lane_count> dividers{};
    std::array<int, lane_count> deskew_seen{}, trim_even_seen{}, trim_odd_seen{};
    std::array<bool, lane_count> div_reset_seen{};
    int pattern_seen = -1;

    double start_ps = 0;
    double done_ps = 0;
    bool recording = false;
    bool counting = false;
    bool observing = false;
    std::vector<ErrorCount> error_counts = std::vector<ErrorCount>(lane_count);
    std::vector<ReceivedWord> words_seen;
};

}  // namespace reef

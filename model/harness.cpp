// The Verilated reef_top closed around the analog lanes.
#include "harness.hpp"

#include <cmath>
#include <stdexcept>

#include "Vreef_top.h"
#include "Vreef_top___024root.h"
#include "verilated.h"

namespace reef {

namespace {

template <std::size_t words>
std::uint32_t field(const VlWide<words> &value, int lsb, int width) {
    std::uint64_t bits = value[lsb / 32];
    if (lsb % 32 + width > 32)
        bits |= static_cast<std::uint64_t>(value[lsb / 32 + 1]) << 32;
    return static_cast<std::uint32_t>((bits >> (lsb % 32)) & ((1ull << width) - 1));
}

template <typename Scalar>
std::uint32_t field(const Scalar &value, int lsb, int width) {
    return static_cast<std::uint32_t>((static_cast<std::uint64_t>(value) >> lsb) & ((1ull << width) - 1));
}

template <std::size_t words>
void set_field(VlWide<words> &value, int lsb, int width, std::uint32_t bits) {
    for (int bit = 0; bit < width; ++bit) {
        const int at = lsb + bit;
        const std::uint32_t mask = 1u << (at % 32);
        value[at / 32] = ((bits >> bit) & 1) ? (value[at / 32] | mask) : (value[at / 32] & ~mask);
    }
}

template <typename Scalar>
void set_field(Scalar &value, int lsb, int width, std::uint32_t bits) {
    const std::uint64_t mask = ((1ull << width) - 1) << lsb;
    value = static_cast<Scalar>((static_cast<std::uint64_t>(value) & ~mask) |
                                ((static_cast<std::uint64_t>(bits) << lsb) & mask));
}

}  // namespace

Harness::Harness(Link &lanes, HarnessOptions settings)
    : link(lanes), options(settings), context(new VerilatedContext), top(new Vreef_top(context.get())) {
    if (link.lanes() != lane_count)
        throw std::invalid_argument("the logic serves 16 lanes");
    top->host_clk = 0;
    top->host_reset_n = 0;
    top->reg_address = 0;
    top->reg_write = 0;
    top->reg_write_data = 0;
    top->logic_clk = 0;
    top->clock_present = options.clock_present;
    top->lane_word_clk = 0;
    for (int lane = 0; lane < lane_count; ++lane)
        set_field(top->lane_word, 8 * lane, 8, 0);
    div_reset_seen.fill(true);
    deskew_seen.fill(-1);
    trim_even_seen.fill(-1);
    trim_odd_seen.fill(-1);

    events.push({host_period_ps, Kind::host_rise, 0, 0, 0});
    events.push({host_period_ps / 2, Kind::host_fall, 0, 0, 0});
    if (options.clock_present) {
        events.push({options.logic_clk_phase_ps, Kind::logic_rise, 0, 0, 0});
        events.push({options.logic_clk_phase_ps + logic_period_ps / 2, Kind::logic_fall, 0, 0, 0});
    }
    evaluate();
}

Harness::~Harness() { top->final(); }

// CLOCKS AND EVENTS

void Harness::evaluate() {
    top->eval();
    follow_outputs();
    if (observer) {
        observing = true;
        observer(*this);
        observing = false;
    }
}

void Harness::next_event() {
    const Event event = events.top();
    events.pop();
    time_ps = event.time_ps;
    advance_lanes(time_ps + logic_period_ps / 2);

    switch (event.kind) {
    case Kind::host_rise:
        top->host_clk = 1;
        events.push({time_ps + host_period_ps, Kind::host_rise, 0, 0, 0});
        break;
    case Kind::host_fall:
        top->host_clk = 0;
        events.push({time_ps + host_period_ps, Kind::host_fall, 0, 0, 0});
        break;
    case Kind::logic_rise:
        top->logic_clk = 1;
        events.push({time_ps + logic_period_ps, Kind::logic_rise, 0, 0, 0});
        break;
    case Kind::logic_fall:
        top->logic_clk = 0;
        events.push({time_ps + logic_period_ps, Kind::logic_fall, 0, 0, 0});
        break;
    case Kind::word_rise:
        if (event.generation != dividers[event.lane].generation())
            return;
        set_field(top->lane_word_clk, event.lane, 1, 1);
        break;
    case Kind::word_fall:
        if (event.generation != dividers[event.lane].generation())
            return;
        set_field(top->lane_word_clk, event.lane, 1, 0);
        set_field(top->lane_word, 8 * event.lane, 8, event.word);
        break;
    }
    evaluate();

    if (event.kind == Kind::logic_rise && recording && top->rx_valid) {
        ReceivedWord received{time_ps, {}};
        for (int lane = 0; lane < lane_count; ++lane)
            received.words[lane] = static_cast<std::uint16_t>(field(top->rx_word, 16 * lane, 16));
        words_seen.push_back(received);
    }
}

void Harness::run_to(double until_ps) {
    if (observing)
        throw std::logic_error("an observer cannot run the clock (register access or run_for)");
    while (!events.empty() && events.top().time_ps <= until_ps)
        next_event();
    time_ps = until_ps;
}

void Harness::run_for(double duration_ps) { run_to(time_ps + duration_ps); }

// LANES
// A lane's decisions only depend on codes that reach it 16 bits after the logic drives them,
// so the lanes run up to half a logic_clk period ahead of the logic.

void Harness::advance_lanes(double until_ps) {
    if (!options.clock_present)
        return;
    const double phase = link.conditions().clock_phase_ps;
    for (int lane = 0; lane < lane_count; ++lane)
        while ((link.cycle(lane) + 1) * clock_period_ps + phase <= until_ps)
            lane_cycle(lane);
}

void Harness::lane_cycle(int lane) {
    Sample even_sample{}, odd_sample{};
    if (!link.next_cycle(lane, even_sample, odd_sample))
        return;
    if (counting) {
        for (const Sample &sample : {even_sample, odd_sample}) {
            error_counts[lane].bits += 1;
            error_counts[lane].errors += sample.decision != link.sent_bit(lane, sample.bit_index);
        }
    }
    WordDivider &divider = dividers[lane];
    const double launch = std::max(even_sample.time_ps + 100, time_ps) + options.word_clk_delay_ps[lane];
    const WordEdges edges = divider.cycle(even_sample.decision, odd_sample.decision, launch);
    if (edges.fall)
        events.push({launch, Kind::word_fall, lane, edges.word, divider.generation()});
    if (edges.rise)
        events.push({launch, Kind::word_rise, lane, 0, divider.generation()});
}

// OUTPUTS TO THE LANES AND THE FAR DIE

void Harness::follow_outputs() {
    const double applied = time_ps == 0 ? -1e18 : time_ps + code_latency_ps;
    for (int lane = 0; lane < lane_count; ++lane) {
        const int deskew_code = static_cast<int>(field(top->lane_deskew, 7 * lane, 7));
        const int even_code = static_cast<int>(field(top->lane_trim_even, 6 * lane, 6));
        const int odd_code = static_cast<int>(field(top->lane_trim_odd, 6 * lane, 6));
        if (deskew_code != deskew_seen[lane]) {
            link.set_deskew(lane, applied, deskew_code);
            deskew_seen[lane] = deskew_code;
        }
        if (even_code != trim_even_seen[lane]) {
            link.set_trim(lane, even, applied, even_code);
            trim_even_seen[lane] = even_code;
        }
        if (odd_code != trim_odd_seen[lane]) {
            link.set_trim(lane, odd, applied, odd_code);
            trim_odd_seen[lane] = odd_code;
        }

        const bool held = field(top->lane_div_reset, lane, 1);
        WordDivider &divider = dividers[lane];
        if (held && !divider.held()) {
            divider.hold();
            set_field(top->lane_word_clk, lane, 1, 0);
        } else if (!held && divider.held()) {
            divider.release();
        }
        div_reset_seen[lane] = held;
    }

    const int pattern = static_cast<int>(top->far_pattern);
    if (pattern != pattern_seen) {
        link.set_far_pattern(time_ps, pattern);
        pattern_seen = pattern;
    }
}

// HOST

void Harness::reset() {
    top->host_reset_n = 0;
    run_for(5 * host_period_ps);
    run_to(std::floor(time_ps / host_period_ps) * host_period_ps + host_period_ps / 2);
    top->host_reset_n = 1;
    evaluate();
    run_for(5 * host_period_ps);
}

void Harness::write_register(std::uint8_t address, std::uint32_t data) {
    // inputs change on the falling host_clk edge and are taken on the next rising edge
    run_to(std::floor(time_ps / host_period_ps) * host_period_ps + host_period_ps * 1.5);
    top->reg_address = address;
    top->reg_write_data = data;
    top->reg_write = 1;
    evaluate();
    start_ps = time_ps + host_period_ps / 2;
    run_for(host_period_ps);
    top->reg_write = 0;
    evaluate();
}

std::uint32_t Harness::read_register(std::uint8_t address) {
    // The address goes out on a falling host_clk edge, the next rising edge loads the read data,
    // and the data is taken on the falling edge after that.
    run_to(std::floor(time_ps / host_period_ps) * host_period_ps + host_period_ps * 1.5);
    top->reg_address = address;
    evaluate();
    run_for(host_period_ps);
    return top->reg_read_data;
}

bool Harness::train(double limit_ps, std::uint32_t command) {
    write_register(Registers::control, command);
    const double deadline = start_ps + limit_ps;

    // STATUS stays on reg_address, so the read data at each rising host_clk edge is STATUS as the
    // edge before left it. Each edge is judged at the next one, together with train_done as that
    // edge left it, and a training that ended there is timed to it.
    top->reg_address = Registers::status;
    evaluate();

    // a retrain may find train_done still high, so wait for busy or for train_done to fall first
    bool started = false;
    bool waiting = false;
    bool done_then = false;
    double edge_ps = 0;
    while (!events.empty() && (waiting || time_ps < deadline)) {
        const bool in_time = time_ps < deadline;
        const bool host_edge = events.top().kind == Kind::host_rise;
        next_event();
        if (!host_edge)
            continue;
        if (waiting) {
            const std::uint32_t status = top->reg_read_data;
            if ((status & Registers::busy) || !done_then)
                started = true;
            if (started && done_then && !(status & Registers::busy)) {
                done_ps = edge_ps;
                return true;
            }
        }
        waiting = in_time;
        done_then = top->train_done;
        edge_ps = time_ps;
    }
    done_ps = time_ps;
    return false;
}

// Observers ask for the step at every event, between host_clk edges, so it is taken from the
// sequencer itself. A STATUS read would run the clock and lag by one host_clk.
int Harness::training_step() const { return static_cast<int>(top->rootp->reef_top__DOT__step); }

// STATUS

bool Harness::train_done() const { return top->train_done; }
bool Harness::clock_lost() const { return top->clock_lost; }
bool Harness::lane_trained(int lane) const { return field(top->lane_trained, lane, 1); }
bool Harness::lane_failed(int lane) const { return field(top->lane_failed, lane, 1); }
bool Harness::div_reset(int lane) const { return field(top->lane_div_reset, lane, 1); }
int Harness::deskew(int lane) const { return static_cast<int>(field(top->lane_deskew, 7 * lane, 7)); }
int Harness::far_pattern() const { return static_cast<int>(top->far_pattern); }

int Harness::trim(int lane, int slicer) const {
    return static_cast<int>(slicer == even ? field(top->lane_trim_even, 6 * lane, 6)
                                           : field(top->lane_trim_odd, 6 * lane, 6));
}

}  // namespace reef

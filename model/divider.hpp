// Divide-by-four word clock of one lane and the words it launches.
#pragma once

#include <cstdint>
#include <limits>

namespace reef {

// A word is launched with the falling edge and taken by the logic on the next rising edge.
struct WordEdges {
    bool rise = false;
    bool fall = false;
    std::uint8_t word = 0;
};

class WordDivider {
  public:
    void hold();
    void release();
    bool held() const { return is_held; }
    long generation() const { return holds; }   // edges launched before the last hold are void

    // one lane clock cycle; word bit 0 is the odd slicer's (CLKB) and bit 7 the even slicer's at the next CLK
    WordEdges cycle(int even_decision, int odd_decision, double launch_ps);

    // Loses one word_clk cycle: the first falling edge launched at or after time_ps is dropped with
    // its word, and so is the rising edge after it.
    void lose_cycle(double time_ps) { lose_ps = time_ps; }
    int cycles_lost() const { return lost; }

  private:
    bool is_held = true;
    bool synchronising = false;
    bool skip_rise = false;
    long edges = 0;
    long holds = 0;
    std::uint8_t assembling = 0;
    double lose_ps = std::numeric_limits<double>::infinity();
    int lost = 0;
};

}  // namespace reef

// Divide-by-four word clock of one lane and the words it launches.
#include "divider.hpp"

namespace reef {

void WordDivider::hold() {
    if (is_held)
        return;
    is_held = true;
    skip_rise = false;
    assembling = 0;
    ++holds;
}

// The first lane clock cycle after release only synchronises the divider.
void WordDivider::release() {
    if (!is_held)
        return;
    is_held = false;
    synchronising = true;
    edges = 0;
}

WordEdges WordDivider::cycle(int even_decision, int odd_decision, double launch_ps) {
    WordEdges result;
    if (is_held)
        return result;
    if (synchronising) {
        synchronising = false;
        return result;
    }

    const long edge = edges++;
    if (edge >= 1)
        assembling |= static_cast<std::uint8_t>(even_decision << (2 * ((edge - 1) % 4) + 1));
    if (edge % 4 == 0 && edge >= 4) {
        if (launch_ps >= lose_ps) {
            lose_ps = std::numeric_limits<double>::infinity();
            skip_rise = true;
            ++lost;
        } else {
            result.fall = true;
            result.word = assembling;
        }
        assembling = 0;
    }
    if (edge % 4 == 2) {
        result.rise = !skip_rise;
        skip_rise = false;
    }
    assembling |= static_cast<std::uint8_t>(odd_decision << (2 * (edge % 4)));
    return result;
}

}  // namespace reef

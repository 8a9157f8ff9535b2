// Divide-by-four word clock of one lane and the words it launches.
#include "divider.hpp"

namespace reef {

void WordDivider::hold() {
    if (is_held)
        return;
    is_held = true;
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

WordEdges WordDivider::cycle(int even_decision, int odd_decision) {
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
        result.fall = true;
        result.word = assembling;
        assembling = 0;
    }
    result.rise = edge % 4 == 2;
    assembling |= static_cast<std::uint8_t>(odd_decision << (2 * (edge % 4)));
    return result;
}

}  // namespace reef

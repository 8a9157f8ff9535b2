// Self-checking logic bench closed around the link model.
#pragma once

#include <cstdint>

#include "params.hpp"

namespace reef {

int logic_bench(const Params &params, std::uint64_t noise_seed);

}  // namespace reef

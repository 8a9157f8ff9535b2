// Self-checking logic bench closed around the link model.
#pragma once

#include "params.hpp"

namespace reef {

int logic_bench(const Params &params);

}  // namespace reef

// ---------------------------------------------------------------------------
// arcs.h - combinational timing arcs from a function
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "core/types.h"
#include "logic/function.h"

namespace ct {

// Largest input count enumerated; each input walks 2^(inputs-1) side states.
constexpr std::size_t max_arc_inputs = 16;

// Timing groups of `output_pin` = `function` over `input_pins` (the cell's
// pin order). Per input, in pin order: one group when every sensitising side
// state has one sense, else a positive_unate group then a negative_unate
// group. Side states count up with the first side pin as the most
// significant bit. Throws ct::Error when the function names a pin that is not
// in `input_pins`, on a repeated input, or past max_arc_inputs.
std::vector<ArcGroup> enumerate_arcs(const std::string& output_pin, const Function& function,
                                     const std::vector<std::string>& input_pins);

}  // namespace ct

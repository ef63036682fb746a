// ==============================================================================
// ami_record.hpp
// Recorded bench blocks run behind the AMI FIR and ratio
// ==============================================================================
#pragma once

#include <array>
#include <string>
#include <vector>

namespace lufrel::ami {

// The FIR that the link model chose in one bench blocks run and the four
// static differential levels at the codes that calibration and ratio trim
// found, lowest first, with the comment lines of its file that begin
// "# Run:"
struct BlocksRecord {
    std::vector<std::string> runs;
    int pre  = 0;
    int post = 0;
    std::array<double, 4> levels{};
};

// Reads NAME = VALUE lines; other figures are ignored and '#' lines are
// comments. Throws std::runtime_error with the file and line on a garbled or
// repeated line, a missing fir_pre, fir_post or level0_v to level3_v, a
// cursor that is not a whole number of twentieths within the segments' range
// (pre 0 to 5, post 0 to 10), a level that is not a finite number of volts,
// or a file with no "# Run:" line.
BlocksRecord read_blocks_record(const std::string& path);

}  // namespace lufrel::ami

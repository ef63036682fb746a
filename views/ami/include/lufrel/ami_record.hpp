// ==============================================================================
// ami_record.hpp
// Recorded link model run behind the AMI FIR
// ==============================================================================
#pragma once

#include <string>
#include <vector>

namespace lufrel::ami {

// The FIR that the link model chose in one bench blocks run, with the
// comment lines of its file that begin "# Run:"
struct FirRecord {
    std::vector<std::string> runs;
    int pre  = 0;
    int post = 0;
};

// Reads NAME = VALUE lines; other figures are ignored and '#' lines are
// comments. Throws std::runtime_error with the file and line on a garbled or
// repeated line, a missing fir_pre or fir_post, a value that is not a whole
// number of twentieths within the segments' range (pre 0 to 5, post 0 to
// 10), or a file with no "# Run:" line.
FirRecord read_fir_record(const std::string& path);

}  // namespace lufrel::ami

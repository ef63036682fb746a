// ==============================================================================
// segments.hpp
// Tap selects of the seven segments of one group
// ==============================================================================
#pragma once

#include <array>
#include <vector>

namespace lufrel {

constexpr int kSegments                           = 7;
constexpr int kTwentieths                         = 20;
constexpr std::array<int, kSegments> kSegmentSize = {1, 1, 2, 2, 4, 4, 6};

enum class Tap { main, pre, post };

// Cursor weights of a group in twentieths, main taking the rest.
struct FirSetting {
    int pre  = 0;
    int post = 0;

    int main() const { return kTwentieths - pre - post; }
    bool operator==(const FirSetting& other) const { return pre == other.pre && post == other.post; }
};

// Bits 2k and 2k+1 are sel0 and sel1 of segment k: main (0, 0), pre (1, 0),
// post (0, 1). Throws std::invalid_argument on (1, 1) or bits above 13.
Tap segment_tap(unsigned selects, int segment);
FirSetting setting_of(unsigned selects);

// Pre-cursor 0 to 5 and post-cursor 0 to 10 twentieths, 66 settings.
std::vector<FirSetting> fir_settings();

// Selects of a setting, the first assignment found with the smaller segments
// taken first. Throws std::invalid_argument on a setting the segments cannot reach.
unsigned selects_of(const FirSetting& setting);

}  // namespace lufrel

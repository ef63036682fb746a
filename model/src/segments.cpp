// ==============================================================================
// segments.cpp
// Tap selects of the seven segments of one group
// ==============================================================================
#include "lufrel/segments.hpp"

#include <stdexcept>
#include <string>

namespace lufrel {

Tap segment_tap(unsigned selects, int segment) {
    if (segment < 0 || segment >= kSegments)
        throw std::invalid_argument("segment " + std::to_string(segment) + " is outside 0 to 6");
    if ((selects >> (2 * kSegments)) != 0)
        throw std::invalid_argument("selects " + std::to_string(selects) + " are wider than 14 bits");
    const unsigned bits = (selects >> (2 * segment)) & 3u;
    if (bits == 3u)
        throw std::invalid_argument("segment " + std::to_string(segment) + " selects pre and post at once");
    return bits == 1u ? Tap::pre : bits == 2u ? Tap::post : Tap::main;
}

FirSetting setting_of(unsigned selects) {
    FirSetting setting;
    for (int segment = 0; segment < kSegments; ++segment) {
        const Tap tap = segment_tap(selects, segment);
        if (tap == Tap::pre)
            setting.pre += kSegmentSize[std::size_t(segment)];
        else if (tap == Tap::post)
            setting.post += kSegmentSize[std::size_t(segment)];
    }
    return setting;
}

std::vector<FirSetting> fir_settings() {
    std::vector<FirSetting> settings;
    for (int pre = 0; pre <= 5; ++pre)
        for (int post = 0; post <= 10; ++post)
            settings.push_back({pre, post});
    return settings;
}

unsigned selects_of(const FirSetting& setting) {
    // Three choices a segment, counted with segment 0 as the fastest digit and
    // main, post and pre as digits 0, 1 and 2, so the smaller segments are
    // tried on a tap first and [-3 14 -3] comes out as the reset value of FIR_M.
    unsigned assignments = 1;
    for (int segment = 0; segment < kSegments; ++segment)
        assignments *= 3;
    for (unsigned index = 0; index < assignments; ++index) {
        unsigned selects = 0, rest = index;
        for (int segment = 0; segment < kSegments; ++segment, rest /= 3)
            selects |= (rest % 3 == 2 ? 1u : rest % 3 == 1 ? 2u : 0u) << (2 * segment);
        if (setting_of(selects) == setting)
            return selects;
    }
    throw std::invalid_argument("no segment assignment gives pre " + std::to_string(setting.pre) + " and post " +
                                std::to_string(setting.post) + " twentieths");
}

}  // namespace lufrel

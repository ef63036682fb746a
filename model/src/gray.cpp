// ==============================================================================
// gray.cpp
// PAM4 Gray mapping between bit pairs and levels
// ==============================================================================
#include "lufrel/gray.hpp"

#include <stdexcept>
#include <string>

namespace lufrel {

int level_from_bits(int first, int second) {
    if ((first != 0 && first != 1) || (second != 0 && second != 1))
        throw std::invalid_argument("bit pair must hold 0 or 1");
    return (first << 1) | (first ^ second);
}

BitPair bits_from_level(int level) {
    if (level < 0 || level > 3)
        throw std::invalid_argument("PAM4 level " + std::to_string(level) + " is outside 0 to 3");
    const int msb = level >> 1;
    return {msb, msb ^ (level & 1)};
}

}  // namespace lufrel

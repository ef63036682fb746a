// ==============================================================================
// gray.hpp
// PAM4 Gray mapping between bit pairs and levels
// ==============================================================================
#pragma once

namespace lufrel {

struct BitPair {
    int first;
    int second;
};

// (first, second) 00, 01, 11, 10 give levels 0, 1, 2, 3. Bit 1 of the level
// drives the MSB plane and bit 0 the LSB plane.
int level_from_bits(int first, int second);
BitPair bits_from_level(int level);

}  // namespace lufrel

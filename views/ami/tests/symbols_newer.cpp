// ==============================================================================
// symbols_newer.cpp
// Library that needs glibc 2.38, for the symbol check
// ==============================================================================
#include <cstdlib>

// strtol compiled against glibc 2.38 or newer headers binds __isoc23_strtol.
extern "C" __attribute__((visibility("default"))) long extra_symbol(const char* text) {
    return std::strtol(text, nullptr, 10);
}

extern "C" __attribute__((visibility("default"))) long AMI_Init() { return 0; }

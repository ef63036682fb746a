// ==============================================================================
// main.cpp
// Command-line entry of channel-check
// ==============================================================================
#include "channel_check.hpp"

#include <iostream>

int main(int argc, char** argv) {
    const std::vector<std::string> args(argv + 1, argv + argc);
    return channel::run(args, std::cout, std::cerr);
}

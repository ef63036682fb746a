// ==============================================================================
// main.cpp
// Command line of the serializer window measurement
// ==============================================================================
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>

#include "measure.hpp"
#include "waves.hpp"

namespace {

int usage() {
  std::fprintf(stderr, "usage: window-margin [--start SECONDS] WAVES\n");
  return 2;
}

}  // namespace

int main(int argc, char** argv) {
  double start = 0;
  std::string path;
  for (int index = 1; index < argc; ++index) {
    const std::string argument = argv[index];
    if (argument == "--start" && index + 1 < argc) {
      char* end = nullptr;
      start = std::strtod(argv[++index], &end);
      if (*end != '\0') return usage();
    } else if (!argument.empty() && argument[0] != '-' && path.empty()) {
      path = argument;
    } else {
      return usage();
    }
  }
  if (path.empty()) return usage();

  try {
    const auto table = window_margin::Table::read(path);
    const auto figures = window_margin::measure(table, start);
    for (const auto& [name, value] : window_margin::figure_lines(figures)) {
      const bool whole = value == static_cast<double>(static_cast<long>(value));
      std::printf(whole ? "%s = %.0f\n" : "%s = %.3f\n", name.c_str(), value);
    }
  } catch (const std::exception& failure) {
    std::fprintf(stderr, "window-margin: %s\n", failure.what());
    return 1;
  }
  return 0;
}

// ==============================================================================
// test_c_comp.cpp
// Order of the view's C_comp columns
// ==============================================================================

#include "lufrel/ibis.hpp"

#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

using namespace lufrel::ibis;

namespace {

int failures = 0;

void expect(bool ok, const std::string& what) {
    if (!ok) {
        ++failures;
        std::cerr << "check failed: " << what << '\n';
    }
}

// Empty when min <= typ <= max, else what is out of order
std::string order_problem(const Model& model) {
    const double typ_f = model.corners[typ].c_comp, min_f = model.corners[min].c_comp,
                 max_f = model.corners[max].c_comp;
    std::ostringstream problem;
    if (!(min_f <= typ_f))
        problem << "C_comp min " << min_f * 1e15 << " fF exceeds typ " << typ_f * 1e15 << " fF. ";
    if (!(max_f >= typ_f))
        problem << "C_comp max " << max_f * 1e15 << " fF is below typ " << typ_f * 1e15 << " fF.";
    return problem.str();
}

// The view with its C_comp line replaced, or removed when line is empty
std::string variant(const std::string& view, const std::string& scratch, const std::string& name,
                    const std::string& line) {
    std::ifstream in(view);
    const std::string path = scratch + "/" + name;
    std::ofstream out(path);
    int replaced = 0;
    for (std::string text; std::getline(in, text);) {
        if (text.rfind("C_comp ", 0) == 0) {
            ++replaced;
            if (line.empty())
                continue;
            text = line;
        }
        out << text << '\n';
    }
    if (replaced != 1)
        throw std::runtime_error(view + ": " + std::to_string(replaced) + " C_comp lines, not one");
    return path;
}

bool unreadable(const std::string& path) {
    try {
        read_ibis(path);
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: test_c_comp IBIS SCRATCH\n";
        return 2;
    }
    const std::string view = argv[1], scratch = argv[2];
    try {
        // The view itself
        const Model model = read_ibis(view);
        const std::string problem = order_problem(model);
        expect(problem.empty(), view + ": " + problem);
        std::printf("c_comp_typ_ff = %.2f\nc_comp_min_ff = %.2f\nc_comp_max_ff = %.2f\n",
                    model.corners[typ].c_comp * 1e15, model.corners[min].c_comp * 1e15,
                    model.corners[max].c_comp * 1e15);

        // Each order broken, in both directions, is caught
        const char* ordered   = "C_comp          1.5e-13   1.4e-13   1.6e-13";
        const char* min_above = "C_comp          1.5e-13   1.6e-13   1.7e-13";
        const char* max_below = "C_comp          1.5e-13   1.3e-13   1.4e-13";
        const char* swapped   = "C_comp          1.5e-13   1.6e-13   1.4e-13";
        expect(order_problem(read_ibis(variant(view, scratch, "ordered.ibs", ordered))).empty(),
               "ordered copy passes");
        expect(order_problem(read_ibis(variant(view, scratch, "min_above.ibs", min_above))).find("min") !=
                   std::string::npos,
               "min above typ caught");
        expect(order_problem(read_ibis(variant(view, scratch, "max_below.ibs", max_below))).find("max") !=
                   std::string::npos,
               "max below typ caught");
        const std::string both = order_problem(read_ibis(variant(view, scratch, "swapped.ibs", swapped)));
        expect(both.find("min") != std::string::npos && both.find("max") != std::string::npos,
               "min and max swapped caught twice");

        // Garbled or missing C_comp does not read
        expect(unreadable(variant(view, scratch, "garbled.ibs", "C_comp          1.5e-1x3   1.4e-13   1.6e-13")),
               "garbled C_comp refused");
        expect(unreadable(variant(view, scratch, "short.ibs", "C_comp          1.5e-13   1.4e-13")),
               "C_comp with two columns refused");
        expect(unreadable(variant(view, scratch, "missing.ibs", "")), "missing C_comp refused");
        expect(unreadable(scratch + "/absent.ibs"), "absent file refused");
    } catch (const std::exception& error) {
        std::cerr << "test_c_comp: " << error.what() << '\n';
        return 1;
    }
    if (failures) {
        std::cerr << "test_c_comp: " << failures << " checks failed\n";
        return 1;
    }
    return 0;
}

// ==============================================================================
// test_ami_tool.cpp
// IBIS-derived sources of the AMI bench tool
// ==============================================================================
#include <string>

#include "check.hpp"

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: test_ami_tool TOOL CASES SCRATCH\n";
        return 2;
    }
    const std::string tool = argv[1], cases = argv[2], scratch = argv[3];

    // sources of the stand-in IBIS file, a linear driver of 50.5, 51.5 and 50 Ohm
    {
        const std::string source = tool + " source --ibis " + cases + "/standin.ibs --out " + scratch + "/sources.inc";
        const auto typ = check::run(source + " --corner tt", scratch);
        CHECK(typ.status == 0);
        CHECK(check::near(typ.figure("ami_ibis_rise_ohm"), 50.5, 0.1));
        CHECK(check::near(typ.figure("ami_ibis_fall_ohm"), 50.5, 0.1));
        CHECK(check::near(typ.figure("ami_ibis_c_comp_ff"), 129.0, 0.01));
        const std::string deck = check::slurp(scratch + "/sources.inc");
        CHECK(deck.find("Vibis_p ibis_p 0 PWL(") != std::string::npos);
        CHECK(deck.find("Ccomp_n padn 0 1.29e-13") != std::string::npos);
        const auto slow = check::run(source + " --corner ss", scratch);
        CHECK(check::near(slow.figure("ami_ibis_rise_ohm"), 51.5, 0.1));
        CHECK(check::run(source + " --corner sf", scratch).status != 0);
        CHECK(check::run(tool + " source --ibis " + cases + "/none.ibs --corner tt --out " + scratch + "/x.inc", scratch)
                  .status != 0);
    }

    return check::finish("test_ami_tool");
}

// ==============================================================================
// test_ami_file.cpp
// MSB-to-LSB ratio that the parameter file generator writes
// ==============================================================================
#include <cstdio>
#include <fstream>
#include <string>

#include "check.hpp"

namespace {

std::string write(const std::string& path, const std::string& text) {
    std::ofstream(path) << text;
    return path;
}

std::string record(const std::string& corner, const std::string& levels) {
    return "# Run: 'signoff sim signoff/lufrel.toml blocks --corner " + corner + "' on commit abc1234, model\n" +
           "fir_pre = 0\nfir_post = 5\n" + levels;
}

std::string levels(double level0, double level1, double level2, double level3) {
    char text[160];
    std::snprintf(text, sizeof text, "level0_v = %g\nlevel1_v = %g\nlevel2_v = %g\nlevel3_v = %g\n", level0, level1,
                  level2, level3);
    return text;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 5) {
        std::cerr << "usage: test_ami_file TOOL TEMPLATE RECORDS SCRATCH\n";
        return 2;
    }
    const std::string tool = argv[1], template_file = argv[2], records = argv[3], scratch = argv[4];
    const std::string out = scratch + "/lufrel_tx.ami";

    const auto generate = [&](const std::string& typ, const std::string& min, const std::string& max,
                              const std::string& used_template) {
        std::remove(out.c_str());
        return check::run(tool + " --template " + used_template + " --typ " + records + "/serializer_tt.txt --min " +
                              records + "/serializer_ss.txt --max " + records + "/serializer_ff.txt --fir-typ " + typ +
                              " --fir-min " + min + " --fir-max " + max + " --rj-ps 1 --out " + out,
                          scratch);
    };

    // even levels give 2, MSB steps of 1.5 and 3 LSB steps give 1.5 and 3
    const std::string even  = write(scratch + "/even.txt", record("tt", levels(-0.45, -0.15, 0.15, 0.45)));
    const std::string low   = write(scratch + "/low.txt", record("ss", levels(-0.5, -0.1, 0.1, 0.5)));
    const std::string high  = write(scratch + "/high.txt", record("ff", levels(-0.2, -0.1, 0.1, 0.2)));
    const std::string upset = write(scratch + "/upset.txt", record("tt", levels(-0.3, -0.12, 0.10, 0.3)));
    {
        const auto run = generate(even, low, high, template_file);
        CHECK(run.status == 0);
        CHECK(check::near(run.figure("ami_msb_lsb_ratio_typ"), 2.0, 1e-4));
        CHECK(check::near(run.figure("ami_msb_lsb_ratio_min"), 1.5, 1e-4));
        CHECK(check::near(run.figure("ami_msb_lsb_ratio_max"), 3.0, 1e-4));
        const std::string text = check::slurp(out);
        CHECK(text.find("(msb_lsb_ratio (Usage In) (Type Float)   (Corner 2.0000 1.5000 3.0000)") != std::string::npos);
        CHECK(text.find("| Run min, FIR and levels: 'signoff sim signoff/lufrel.toml blocks --corner ss'") !=
              std::string::npos);
        CHECK(text.find("|   min: levels -0.50000 -0.10000 +0.10000 +0.50000 V, so msb_lsb_ratio 1.5000.") !=
              std::string::npos);
        CHECK(text.find('@') == std::string::npos);
    }

    // uneven steps, and the corners swapped round
    {
        const auto run = generate(high, upset, low, template_file);
        CHECK(run.status == 0);
        CHECK(check::near(run.figure("ami_msb_lsb_ratio_typ"), 3.0, 1e-4));
        CHECK(check::near(run.figure("ami_msb_lsb_ratio_min"), 0.41 / 0.19, 1e-4));
        CHECK(check::near(run.figure("ami_msb_lsb_ratio_max"), 1.5, 1e-4));
        CHECK(check::slurp(out).find("(Corner 3.0000 2.1579 1.5000)") != std::string::npos);
    }

    // swapped MSB and LSB bits put level 1 above level 2, which must fail
    {
        const std::string swapped = write(scratch + "/swapped.txt", record("ss", levels(-0.45, 0.15, -0.15, 0.45)));
        const auto run            = generate(even, swapped, high, template_file);
        CHECK(run.status != 0);
        CHECK(run.err.find("swapped.txt: the levels do not rise") != std::string::npos);
        CHECK(!std::ifstream(out));
    }

    // a record with a level missing, and a template without @ratio@
    {
        const std::string partial =
            write(scratch + "/partial.txt",
                  record("ff", "level0_v = -0.45\nlevel1_v = -0.15\nlevel3_v = 0.45\n"));
        const auto run = generate(even, low, partial, template_file);
        CHECK(run.status != 0);
        CHECK(run.err.find("partial.txt: no level2_v") != std::string::npos);
        CHECK(!std::ifstream(out));

        std::string text = check::slurp(template_file);
        const auto place = text.find("@ratio@\n");
        CHECK(place != std::string::npos);
        if (place != std::string::npos)
            text.erase(place, 8);
        const auto typed = generate(even, low, high, write(scratch + "/typed.ami.in", text));
        CHECK(typed.status != 0);
        CHECK(typed.err.find("@ratio@ must each stand once") != std::string::npos);
    }

    return check::finish("test_ami_file");
}

// ==============================================================================
// test_ami_record.cpp
// Bench blocks record behind the AMI FIR and ratio
// ==============================================================================
#include <fstream>
#include <iostream>
#include <string>

#include "lufrel/ami_record.hpp"

namespace {

int failures = 0;

void expect(bool ok, const std::string& what) {
    if (!ok) {
        ++failures;
        std::cerr << "check failed: " << what << '\n';
    }
}

std::string write(const std::string& scratch, const std::string& name, const std::string& text) {
    const std::string path = scratch + "/" + name;
    std::ofstream(path) << text;
    return path;
}

bool refused(const std::string& path, const std::string& phrase) {
    try {
        lufrel::ami::read_blocks_record(path);
    } catch (const std::exception& error) {
        return std::string(error.what()).find(phrase) != std::string::npos;
    }
    return false;
}

const std::string run_line = "# Run: 'signoff sim signoff/lufrel.toml blocks --corner tt' on commit abc1234, model\n";
const std::string levels   = "level0_v = -0.35\nlevel1_v = -0.12\nlevel2_v = 0.11\nlevel3_v = 0.34\n";

// The record's levels with one line replaced or, given an empty line, left out
std::string levels_with(const std::string& name, const std::string& line) {
    std::string text;
    for (const char* level : {"level0_v = -0.35\n", "level1_v = -0.12\n", "level2_v = 0.11\n", "level3_v = 0.34\n"})
        text += std::string(level).rfind(name, 0) == 0 ? line : std::string(level);
    return text;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_ami_record SCRATCH\n";
        return 2;
    }
    const std::string scratch = argv[1];

    // unequal cursors and levels either way round, other figures ignored
    {
        const auto a = lufrel::ami::read_blocks_record(write(
            scratch, "a.txt", run_line + "fir_pre = 2\nmodel_prbs15_eye_height_mv = 46.4\nfir_post = 7\n" + levels));
        expect(a.pre == 2 && a.post == 7, "fir_pre 2 and fir_post 7 read as such");
        expect(a.runs.size() == 1 && a.runs[0].find("blocks --corner tt") != std::string::npos, "the run line is kept");
        expect(a.levels[0] == -0.35 && a.levels[1] == -0.12 && a.levels[2] == 0.11 && a.levels[3] == 0.34,
               "levels 0 to 3 read in their places");
        const auto b = lufrel::ami::read_blocks_record(
            write(scratch, "b.txt",
                  run_line + "level3_v = 0.34\nlevel2_v = 0.11\nfir_post = 2\nlevel1_v = -0.12\nlevel0_v = -0.35\n"
                             "fir_pre = 5\n"));
        expect(b.pre == 5 && b.post == 2, "fir_post before fir_pre reads 5 and 2");
        expect(b.levels[0] == -0.35 && b.levels[1] == -0.12 && b.levels[2] == 0.11 && b.levels[3] == 0.34,
               "levels given from level 3 down read in their places");
    }

    // missing, garbled, repeated or out-of-range figures, and no run line
    expect(refused(scratch + "/none.txt", "cannot open"), "a missing file fails");
    expect(refused(write(scratch, "c.txt", run_line + "fir_pre = 0\n" + levels), "no fir_post"), "a missing fir_post fails");
    expect(refused(write(scratch, "d.txt", run_line + "fir_pre = 0\nfir_post = 4.5\n" + levels), "not a whole number"),
           "a fractional cursor fails");
    expect(refused(write(scratch, "e.txt", run_line + "fir_pre = 0\nfir_post = 4\nfir_post = 5\n" + levels), "given twice"),
           "a repeated cursor fails");
    expect(refused(write(scratch, "f.txt", run_line + "fir_pre = 6\nfir_post = 4\n" + levels), "outside"),
           "a pre-cursor of 6 fails");
    expect(refused(write(scratch, "g.txt", run_line + "fir_pre = 0\nfir_post = 11\n" + levels), "outside"),
           "a post-cursor of 11 fails");
    expect(refused(write(scratch, "h.txt", "fir_pre = 0\nfir_post = 5\n" + levels), "no '# Run:'"), "a record with no run fails");
    expect(refused(write(scratch, "i.txt", run_line + "fir_pre 0\nfir_post = 5\n" + levels), "expected NAME = VALUE"),
           "a garbled line fails");

    // missing, garbled, repeated or unbounded levels
    const std::string taps = run_line + "fir_pre = 0\nfir_post = 5\n";
    expect(refused(write(scratch, "j.txt", taps + levels_with("level2_v", "")), "no level2_v"),
           "a missing level 2 fails");
    expect(refused(write(scratch, "k.txt", taps + levels_with("level0_v", "")), "no level0_v"),
           "a missing level 0 fails");
    expect(refused(write(scratch, "l.txt", taps + levels_with("level1_v", "level1_v = -0.12V\n")), "not a finite number"),
           "a level with its unit stuck on fails");
    expect(refused(write(scratch, "m.txt", taps + levels_with("level3_v", "level3_v = nan\n")), "not a finite number"),
           "a level that is not a number fails");
    expect(refused(write(scratch, "n.txt", taps + levels_with("level1_v", "level1_v = inf\n")), "not a finite number"),
           "an infinite level fails");
    expect(refused(write(scratch, "o.txt", taps + levels + "level3_v = 0.35\n"), "given twice"),
           "a repeated level fails");
    expect(refused(write(scratch, "p.txt", taps + levels_with("level0_v", "level0_v =\n")), "expected NAME = VALUE"),
           "a level with no value fails");

    if (failures)
        std::cerr << "test_ami_record: " << failures << " checks failed\n";
    return failures ? 1 : 0;
}

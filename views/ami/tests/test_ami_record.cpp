// ==============================================================================
// test_ami_record.cpp
// Bench blocks record behind the AMI FIR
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
        lufrel::ami::read_fir_record(path);
    } catch (const std::exception& error) {
        return std::string(error.what()).find(phrase) != std::string::npos;
    }
    return false;
}

const std::string run_line = "# Run: 'signoff sim signoff/lufrel.toml blocks --corner tt' on commit abc1234, model\n";

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_ami_record SCRATCH\n";
        return 2;
    }
    const std::string scratch = argv[1];

    // unequal cursors either way round, other figures ignored
    {
        const auto a = lufrel::ami::read_fir_record(
            write(scratch, "a.txt", run_line + "fir_pre = 2\nmodel_prbs15_eye_height_mv = 46.4\nfir_post = 7\n"));
        expect(a.pre == 2 && a.post == 7, "fir_pre 2 and fir_post 7 read as such");
        expect(a.runs.size() == 1 && a.runs[0].find("blocks --corner tt") != std::string::npos, "the run line is kept");
        const auto b = lufrel::ami::read_fir_record(write(scratch, "b.txt", run_line + "fir_post = 2\nfir_pre = 5\n"));
        expect(b.pre == 5 && b.post == 2, "fir_post before fir_pre reads 5 and 2");
    }

    // missing, garbled, repeated or out-of-range figures, and no run line
    expect(refused(scratch + "/none.txt", "cannot open"), "a missing file fails");
    expect(refused(write(scratch, "c.txt", run_line + "fir_pre = 0\n"), "no fir_post"), "a missing fir_post fails");
    expect(refused(write(scratch, "d.txt", run_line + "fir_pre = 0\nfir_post = 4.5\n"), "not a whole number"),
           "a fractional cursor fails");
    expect(refused(write(scratch, "e.txt", run_line + "fir_pre = 0\nfir_post = 4\nfir_post = 5\n"), "given twice"),
           "a repeated cursor fails");
    expect(refused(write(scratch, "f.txt", run_line + "fir_pre = 6\nfir_post = 4\n"), "outside"),
           "a pre-cursor of 6 fails");
    expect(refused(write(scratch, "g.txt", run_line + "fir_pre = 0\nfir_post = 11\n"), "outside"),
           "a post-cursor of 11 fails");
    expect(refused(write(scratch, "h.txt", "fir_pre = 0\nfir_post = 5\n"), "no '# Run:'"), "a record with no run fails");
    expect(refused(write(scratch, "i.txt", run_line + "fir_pre 0\nfir_post = 5\n"), "expected NAME = VALUE"),
           "a garbled line fails");

    if (failures)
        std::cerr << "test_ami_record: " << failures << " checks failed\n";
    return failures ? 1 : 0;
}

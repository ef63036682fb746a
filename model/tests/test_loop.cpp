// ==============================================================================
// test_loop.cpp
// Word packing, calibration and loopback of the Verilated logic
// ==============================================================================
#include <string>
#include <vector>

#include "check.hpp"
#include "lufrel/analog.hpp"
#include "lufrel/blocks.hpp"
#include "lufrel/link.hpp"
#include "lufrel/loop.hpp"

namespace {

std::vector<double> rectangle(double amplitude) {
    std::vector<double> h(110 * lufrel::kSamplesPerUi + 1, 0.0);
    for (int n = 5 * lufrel::kSamplesPerUi; n < 6 * lufrel::kSamplesPerUi; ++n)
        h[std::size_t(n)] = amplitude;
    return h;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_loop CASES\n";
        return 2;
    }
    const std::string cases = argv[1];

    // symbol 0 in bits 1 (first) and 0, level 3 is bit pair 10
    int levels[16] = {};
    levels[0]      = 3;
    levels[15]     = 1;
    CHECK(lufrel::pack_word(levels) == ((1u << 1) | (1u << 30)));
    levels[0] = 2;
    CHECK(lufrel::pack_word(levels) == ((3u << 0) | (1u << 30)));

    // nominal calibration on the synthetic typical table
    const auto blocks = lufrel::read_blocks(cases + "/blocks_tt.txt");
    lufrel::AnalogModel model(blocks, lufrel::AnalogModel::settings_of(blocks));
    lufrel::LogicLoop loop(model);
    loop.reset();
    const auto run = loop.calibrate();
    CHECK(run.finished && run.done && !run.error && run.cause == 0);
    CHECK(run.codes.mpu == 33 && run.codes.mpd == 36 && run.codes.lpu == 35 && run.codes.lpd == 38);
    CHECK(run.time_us > 1.0 && run.time_us < 20.0);
    CHECK(loop.read(lufrel::kCodesM) == (33u | (36u << 8)));
    CHECK(loop.read(lufrel::kCodesL) == (35u | (38u << 8)));
    CHECK(loop.read(lufrel::kTrim) == 64u);
    CHECK(run.replica.pu == 33 && run.replica.pd == 36);
    CHECK(loop.read(lufrel::kReplica) == (33u | (36u << 8)));
    CHECK(loop.read(lufrel::kTrack) == (278u << 1) && loop.read(lufrel::kTrackStatus) == 0u);
    CHECK(!loop.outputs().cal_enable);

    // training trace from the reset codes to the codes found, in time order
    CHECK(run.trace.size() > 8);
    CHECK(run.trace.front().time_us < 0.01 && run.trace.front().cmp_trim == 64);
    CHECK(run.trace.back().codes.mpu == 33 && run.trace.back().codes.lpd == 38);
    CHECK(run.trace.back().time_us <= run.time_us);
    bool ordered = true;
    for (std::size_t k = 1; k < run.trace.size(); ++k)
        ordered = ordered && run.trace[k].time_us > run.trace[k - 1].time_us;
    CHECK(ordered);

    // PRBS7 through an ideal channel locks with no error
    const lufrel::LinkPulses ideal{rectangle(0.2), rectangle(0.1)};
    const long sample = 5 * lufrel::kSamplesPerUi + 32;
    lufrel::FarEndSlicer slicer(ideal, sample, {-0.1, 0.0, 0.1});
    loop.write(lufrel::kFirM, 0);
    loop.write(lufrel::kFirL, 0);
    loop.attach(&slicer);
    const auto good = lufrel::run_pattern(loop, lufrel::kPatternPrbs7, 256);
    CHECK(good.locked && good.errors == 0 && !good.all_zero);
    CHECK(good.sent.size() == 16 * 257);

    // three flipped bits count three errors, and a far end held at zero is flagged
    loop.inject(0x80010004u);
    loop.cycle(4);
    CHECK(loop.read(lufrel::kCheckErrors) == 3u && loop.read(lufrel::kCheckStatus) == 1u);
    loop.hold_zero(true);
    loop.cycle(4);
    CHECK(loop.read(lufrel::kCheckStatus) == 2u);
    loop.hold_zero(false);
    loop.cycle(4);
    CHECK(loop.read(lufrel::kCheckStatus) == 1u);

    // a middle threshold above level 3 slices wrong symbols, which the checker sees
    lufrel::AnalogModel second_model(blocks, lufrel::AnalogModel::settings_of(blocks));
    lufrel::LogicLoop second(second_model);
    second.reset();
    second.calibrate();
    lufrel::FarEndSlicer wrong(ideal, sample, {-0.1, 0.15, 0.1});
    second.write(lufrel::kFirM, 0);
    second.write(lufrel::kFirL, 0);
    second.attach(&wrong);
    const auto bad = lufrel::run_pattern(second, lufrel::kPatternPrbs7, 256);
    CHECK(!bad.locked || bad.errors > 0);
    return check::finish("test_loop");
}

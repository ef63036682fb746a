// ==============================================================================
// test_mismatch.cpp
// Threshold draws and seed extremes
// ==============================================================================
#include <cmath>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "check.hpp"
#include "lufrel/mismatch.hpp"

namespace {

void write_text(const std::string& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
}

template <typename Call>
bool throws(Call call) {
    try {
        call();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_mismatch SCRATCH\n";
        return 2;
    }
    const std::string scratch = argv[1];

    // ------------------------------------------------------------------------
    // Figure files and extremes over seeds
    // ------------------------------------------------------------------------
    write_text(scratch + "/seed1.txt", "level_ratio = 0.97\nzout_ohm = 51\n");
    write_text(scratch + "/seed2.txt", "level_ratio = 0.99\nzout_ohm = 48\n");
    write_text(scratch + "/garbled.txt", "level_ratio = 0.97\nzout_ohm 48\n");
    write_text(scratch + "/repeated.txt", "level_ratio = 0.97\nlevel_ratio = 0.98\n");
    write_text(scratch + "/empty.txt", "\n");
    const auto seed1 = lufrel::read_figures(scratch + "/seed1.txt");
    const auto seed2 = lufrel::read_figures(scratch + "/seed2.txt");
    CHECK(lufrel::smallest_of({seed1, seed2}, "level_ratio") == 0.97);
    CHECK(lufrel::smallest_of({seed2, seed1}, "level_ratio") == 0.97);
    CHECK(lufrel::largest_of({seed1, seed2}, "zout_ohm") == 51.0);
    CHECK(lufrel::largest_of({seed2, seed1}, "zout_ohm") == 51.0);
    CHECK(lufrel::smallest_of({seed2, seed1}, "zout_ohm") == 48.0);
    CHECK(throws([&] { lufrel::smallest_of({seed1, {{"other", 1.0}}}, "level_ratio"); }));
    CHECK(throws([&] { lufrel::largest_of({}, "level_ratio"); }));
    CHECK(throws([&] { lufrel::read_figures(scratch + "/garbled.txt"); }));
    CHECK(throws([&] { lufrel::read_figures(scratch + "/repeated.txt"); }));
    CHECK(throws([&] { lufrel::read_figures(scratch + "/empty.txt"); }));
    CHECK(throws([&] { lufrel::read_figures(scratch + "/absent.txt"); }));

    // ------------------------------------------------------------------------
    // Threshold draws
    // ------------------------------------------------------------------------
    // A device listed by two decks counts once.
    write_text(scratch + "/listing.txt",
               "    96 : n.x1.n1 y1 a 0 0 nmos_lvt l=21n nfin=2 delvtrand=   -1.0e-03   \n"
               "    97 : n.x1.n2 y1 a vdd vdd pmos_lvt l=21n nfin=2 delvtrand=    2.0e-03\n"
               "    96 : n.x2.n1 y2 a 0 0 nmos_lvt l=21n nfin=2 delvtrand=    3.0e-03\n"
               "    97 : n.x2.n2 y2 a vdd vdd pmos_lvt l=21n nfin=2 delvtrand=    4.0e-03\n"
               "    99 : v1 vdd 0 0.7\n"
               "    96 : n.x1.n1 y1 a 0 0 nmos_lvt l=21n nfin=2 delvtrand=   -1.0e-03   \n");
    write_text(scratch + "/garbled_listing.txt", "    96 : n.x1.n1 y1 a 0 0 nmos_lvt delvtrand= {agauss(0,0.015,1)}\n");
    write_text(scratch + "/no_draw.txt", "    99 : v1 vdd 0 0.7\n");
    const auto draws = lufrel::read_draws(scratch + "/listing.txt");
    CHECK(draws.size() == 4);
    CHECK(draws.front().device == "n.x1.n1" && draws.front().volts == -1.0e-3);
    const auto spread = lufrel::spread_of(draws);
    CHECK(spread.count == 4);
    CHECK(check::near(spread.mean, 2.0e-3, 1e-12));
    CHECK(check::near(spread.sigma, std::sqrt(14.0 / 3.0) * 1e-3, 1e-12));
    CHECK(throws([&] { lufrel::read_draws(scratch + "/garbled_listing.txt"); }));
    CHECK(throws([&] { lufrel::read_draws(scratch + "/no_draw.txt"); }));
    CHECK(throws([&] { lufrel::spread_of({draws.front()}); }));

    // +-sigma alternating matches the sigma set, twice it or a mean moved does not
    std::vector<lufrel::Draw> even, wide, offset;
    for (int k = 0; k < 1000; ++k) {
        const double sign = k % 2 ? 1.0 : -1.0;
        even.push_back({"n" + std::to_string(k), 15e-3 * sign});
        wide.push_back({"n" + std::to_string(k), 30e-3 * sign});
        offset.push_back({"n" + std::to_string(k), 15e-3 * sign + 5e-3});
    }
    CHECK(lufrel::spread_matches(lufrel::spread_of(even), 15e-3));
    CHECK(!lufrel::spread_matches(lufrel::spread_of(wide), 15e-3));
    CHECK(!lufrel::spread_matches(lufrel::spread_of(even), 7.5e-3));
    CHECK(!lufrel::spread_matches(lufrel::spread_of(offset), 15e-3));

    return check::finish("test_mismatch");
}

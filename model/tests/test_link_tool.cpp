// ==============================================================================
// test_link_tool.cpp
// Calibration file and figures of the link tool
// ==============================================================================
#include <fstream>
#include <map>
#include <sstream>
#include <string>

#include "check.hpp"

namespace {

std::map<std::string, double> read_calibration(const std::string& path) {
    std::map<std::string, double> values;
    std::istringstream lines(check::slurp(path));
    std::string name, equals;
    double value = 0.0;
    while (lines >> name >> equals >> value)
        values[name] = value;
    return values;
}

// The typical table with its comparator polarity replaced.
std::string table_with_polarity(const std::string& cases, const std::string& scratch, const std::string& polarity) {
    std::string text        = check::slurp(cases + "/blocks_tt.txt");
    const std::string entry = "cmp_polarity = 1\n";
    const auto at           = text.find(entry);
    if (at == std::string::npos)
        return cases + "/blocks_tt.txt holds no '" + entry + "'";
    text.replace(at, entry.size(), "cmp_polarity = " + polarity + "\n");
    const std::string path = scratch + "/blocks_polarity_" + polarity + ".txt";
    std::ofstream(path) << text;
    return path;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: test_link_tool LINK CASES SCRATCH\n";
        return 2;
    }
    const std::string link = argv[1], cases = argv[2], scratch = argv[3];
    const std::string tables = " --blocks " + cases + "/blocks_tt.txt";
    const std::string pulses = " --pulse-msb " + cases + "/pulse_msb_far.txt --pulse-lsb " + cases + "/pulse_lsb_far.txt";
    // The precoded and NRZ modes are chosen on the nominal run alone, to keep the test short.
    const std::string transistor = " --blocks " + cases + "/transistor/blocks_tt.txt --pulse-msb " + cases +
                                   "/transistor/pulse_msb_far.txt --pulse-lsb " + cases +
                                   "/transistor/pulse_lsb_far.txt --modes none";

    // nominal: codes, FIR and time in the calibration file
    const auto nominal = check::run(link + tables + pulses + " --calibration " + scratch + "/nominal.txt", scratch);
    CHECK(nominal.status == 0);
    const auto file = read_calibration(scratch + "/nominal.txt");
    const char* names[] = {"code_mpu", "code_mpd", "code_lpu", "code_lpd", "cmp_trim", "msel", "lsel",
                           "fir_pre", "fir_post", "cal_done", "cal_error", "cause", "cal_time_us"};
    for (const char* name : names)
        CHECK(file.count(name) == 1);
    CHECK(file.size() == 13);
    CHECK(file.count("code_mpu") && file.at("code_mpu") == 33 && file.at("code_lpd") == 38);
    CHECK(file.count("cal_done") && file.at("cal_done") == 1 && file.at("cal_error") == 0);
    CHECK(nominal.figure("model_cal_time_us") > 1.0 && nominal.figure("model_cal_time_us") < 100.0);
    CHECK(nominal.figure("checker_errors") == 0 && nominal.figure("checker_locked") == 1);

    // training trace: reset codes first, the codes found last
    const auto traced = check::run(link + tables + " --trace " + scratch + "/trace.txt", scratch);
    CHECK(traced.status == 0);
    std::istringstream trace(check::slurp(scratch + "/trace.txt"));
    std::string line, first, last;
    while (std::getline(trace, line))
        if (!line.empty() && line[0] != '#')
            (first.empty() ? first : last) = line;
    CHECK(first.substr(first.find(' ')) == " 64 32 32 32 32");
    CHECK(last.substr(last.find(' ')) == " 64 33 36 35 38");
    const auto unwritable = check::run(link + tables + " --trace " + scratch + "/absent/trace.txt", scratch);
    CHECK(unwritable.status != 0);
    CHECK(nominal.figure("model_eye_height_mv") > 0.0);
    CHECK(nominal.figure("model_ber_log10") < 0.0);
    CHECK(nominal.figure("pulse_codes_differ") == 0);
    CHECK(nominal.figure("model_prbs15_eye_height_mv") > 0.0 && nominal.figure("model_prbs15_symbols") == 32767);
    CHECK(nominal.figure("fir_pre") == file.at("fir_pre") && nominal.figure("fir_post") == file.at("fir_post"));

    // precoded and NRZ modes on their own traffic, left out on request
    CHECK(nominal.figure("model_prbs15_symbols_precoded") == 32767 && nominal.figure("model_prbs15_symbols_nrz") == 32767);
    CHECK(nominal.figures.count("fir_pre_precoded") == 1 && nominal.figures.count("fir_post_nrz") == 1);
    CHECK(nominal.figure("model_prbs15_eye_height_mv_precoded") > 0.0);
    CHECK(nominal.figure("model_prbs15_eye_height_mv_nrz") > nominal.figure("model_prbs15_eye_height_mv"));
    CHECK(nominal.figure("model_ber_log10_nrz") < nominal.figure("model_ber_log10"));
    const auto without = check::run(link + tables + pulses + " --modes none", scratch);
    CHECK(without.status == 0 && without.figures.count("model_prbs15_eye_height_mv_nrz") == 0);
    CHECK(without.figure("model_prbs15_eye_height_mv") == nominal.figure("model_prbs15_eye_height_mv"));
    CHECK(check::run(link + tables + " --modes some", scratch).status == 2);

    // the error rate states its method on stderr, and the bathtub needs the pulses
    CHECK(nominal.err.find("model_ber_log10 is an estimate") != std::string::npos);
    CHECK(nominal.figures.count("model_bathtub_width_ui") == 0);
    CHECK(check::run(link + tables + " --bathtub " + scratch + "/no_pulses.txt", scratch).status != 0);

    // Bathtub on the transistor pulses: 65 phases and 121 slicer offsets, the
    // chosen phase at the error rate printed. The FIR is the PRBS15 choice,
    // [0 15 -5]/20, not the record's [0 16 -4]/20.
    const auto tub = check::run(link + transistor + " --bathtub " + scratch + "/bathtub.txt", scratch);
    CHECK(tub.status == 0);
    CHECK(tub.figure("fir_pre") == 0 && tub.figure("fir_post") == 5);
    CHECK(check::near(tub.figure("model_prbs15_eye_height_mv"), 47.17, 0.01));
    CHECK(check::near(tub.figure("model_prbs15_eye_width_ui"), 0.375, 1e-9));
    CHECK(check::near(tub.figure("model_eye_height_mv"), 63.15, 0.01));
    CHECK(tub.figure("model_bathtub_width_ui") > 0.0 && tub.figure("model_bathtub_width_ui") < 1.0);
    CHECK(tub.figure("model_bathtub_slicer_mv") > 0.0);
    {
        std::istringstream lines(check::slurp(scratch + "/bathtub.txt"));
        std::string line;
        int block = 0, blanks = 0, phases = 0, offsets = 0;
        double at_centre = 1.0;
        while (std::getline(lines, line)) {
            if (line.empty()) {
                block += int(++blanks == 2);
                continue;
            }
            blanks = 0;
            if (line[0] == '#')
                continue;
            double offset = 0.0, value = 0.0;
            std::istringstream(line) >> offset >> value;
            if (block == 0 && ++phases && offset == 0.0)
                at_centre = value;
            offsets += int(block == 1);
        }
        CHECK(phases == 65 && offsets == 121);
        CHECK(check::near(at_centre, tub.figure("model_ber_log10"), 1e-3));
    }

    // Serializer timing: a table whose outputs all cross alike moves nothing,
    // windows 1 and 3 late by 6 ps run four periods and close the eye, and a
    // table with an entry missing fails.
    const char* const outputs[12] = {"m_pre", "m_preb", "m_main", "m_mainb", "m_post", "m_postb",
                                     "l_pre", "l_preb", "l_main", "l_mainb", "l_post", "l_postb"};
    const auto write_table = [&](const std::string& name, double odd_windows_ps, const std::string& left_out) {
        std::ofstream out(scratch + "/" + name);
        out << "crossing_spread_ps = 1.5\ncrossing_cells_missing = 0\n";
        for (const char* output : outputs)
            for (int window = 0; window < 4; ++window)
                for (const char* direction : {"rise", "fall"}) {
                    const std::string line = std::string("crossing_") + output + "_w" + std::to_string(window) + "_" +
                                             direction + "_ps";
                    if (line != left_out)
                        out << line << " = " << 87.0 + (window % 2 ? odd_windows_ps : 0.0) << "\n";
                }
        return " --serializer " + scratch + "/" + name;
    };
    const auto alike = check::run(link + transistor + write_table("alike.txt", 0.0, ""), scratch);
    CHECK(alike.status == 0 && alike.figure("model_prbs15_symbols") == 32767);
    CHECK(alike.figure("model_prbs15_eye_height_mv") == tub.figure("model_prbs15_eye_height_mv"));
    CHECK(alike.figure("model_window_shift_w1_ps") == 0.0);
    const auto skewed = check::run(link + transistor + " --fir 0/5" + write_table("skewed.txt", 6.0, ""), scratch);
    CHECK(skewed.status == 0 && skewed.figure("model_prbs15_symbols") == 4 * 32767);
    CHECK(check::near(skewed.figure("model_window_shift_w1_ps"), 3.0, 1e-6));
    CHECK(check::near(skewed.figure("model_window_shift_w2_ps"), -3.0, 1e-6));
    CHECK(skewed.figure("model_prbs15_eye_width_ui") < tub.figure("model_prbs15_eye_width_ui") - 0.05);
    CHECK(skewed.figure("model_eye_width_ui") < tub.figure("model_eye_width_ui"));
    CHECK(skewed.figure("model_ber_log10") > tub.figure("model_ber_log10"));
    const auto short_table = check::run(link + transistor + write_table("short.txt", 0.0, "crossing_l_mainb_w3_fall_ps"), scratch);
    CHECK(short_table.status == 1 && short_table.err.find("crossing_l_mainb_w3_fall_ps") != std::string::npos);

    // an offset on the comparator is trimmed out
    const auto offset = check::run(link + tables + " --cmp-offset-v 0.042", scratch);
    CHECK(offset.status == 0 && offset.figure("cmp_trim") == 36 && offset.figure("code_mpu") == 33);

    // a sequence in error writes no time, and the tool still exits cleanly
    const auto stuck = check::run(link + tables + " --comparator-fault stuck_low --calibration " + scratch + "/stuck.txt",
                                  scratch);
    CHECK(stuck.status == 0 && stuck.figure("cal_error") == 1 && stuck.figure("cause") == 1);
    CHECK(stuck.figures.count("model_cal_time_us") == 0);
    const auto stuck_file = read_calibration(scratch + "/stuck.txt");
    CHECK(stuck_file.count("cal_time_us") == 0 && stuck_file.count("cal_error") == 1);

    // swapped comparator outputs run the offset trim to a rail, and equal ones
    // give no valid decision, so neither run has a calibration time
    const struct {
        const char* polarity;
        int cause;
    } comparators[] = {{"-1", 1}, {"0", 6}};
    for (const auto& comparator : comparators) {
        const std::string table = table_with_polarity(cases, scratch, comparator.polarity);
        const std::string file  = scratch + "/polarity_" + comparator.polarity + ".txt";
        const auto run = check::run(link + " --blocks " + table + pulses + " --calibration " + file, scratch);
        CHECK(run.status == 0 && run.figure("cal_done") == 0 && run.figure("cal_error") == 1);
        CHECK(run.figure("cause") == comparator.cause);
        CHECK(run.figures.count("model_cal_time_us") == 0 && run.figures.count("checker_errors") == 0);
        const auto written = read_calibration(file);
        CHECK(written.count("cal_time_us") == 0 && written.count("cal_error") == 1 && written.at("cal_error") == 1);
    }

    // Ramp both ways on the stand-in tables at 0 and 105 C. Every level deck
    // impedance at 50 Ohm makes each level's ratio 50 Ohm over the table's,
    // so the held codes read 50 Ohm at the corner's temperature.
    const std::string levels = scratch + "/levels.txt";
    std::ofstream(levels) << "zout_p_level0_ohm = 50\nzout_n_level0_ohm = 50\nzout_p_level1_ohm = 50\n"
                             "zout_n_level1_ohm = 50\n";
    const std::string ramp = tables + pulses + " --fir 0/0 --ramp-cold " + cases + "/blocks_tt_0c.txt --ramp-hot " +
                             cases + "/blocks_tt_105c.txt --ramp-ms 1";
    const auto ramped = check::run(link + ramp + " --ramp-levels " + levels + " --ramp-out " + scratch, scratch);
    CHECK(ramped.status == 0 && ramped.figure("ramp_cycles") == 750000 && ramped.figure("ramp_rate_c_per_ms") == 105);
    CHECK(ramped.figure("ramp_checker_errors") == 0 && ramped.figure("ramp_failed_sequences") == 0);
    CHECK(ramped.figure("ramp_passes_min") >= 1 && ramped.figure("ramp_largest_move") == 1);
    CHECK(ramped.figure("ramp_level_ratio_0") > 0.9 && ramped.figure("ramp_level_ratio_0") < 1.1);
    CHECK(ramped.figure("ramp_impedance_min_ohm") <= ramped.figure("ramp_impedance_max_ohm"));
    CHECK(ramped.figure("ramp_off_impedance_min_ohm") < ramped.figure("ramp_impedance_min_ohm"));
    CHECK(ramped.figure("ramp_off_impedance_max_ohm") > ramped.figure("ramp_impedance_max_ohm"));
    for (const char* level : {"0", "1", "2", "3"}) {
        const std::string name = std::string("ramp_level") + level + "_impedance_";
        CHECK(ramped.figure(name + "min_ohm") >= ramped.figure("ramp_impedance_min_ohm"));
        CHECK(ramped.figure(name + "max_ohm") <= ramped.figure("ramp_impedance_max_ohm"));
    }
    CHECK(ramped.figure("ramp_interval_us") > 300.0 && ramped.figure("ramp_interval_us") < 400.0);
    for (const char* end : {"cold", "hot"}) {
        const auto held = read_calibration(scratch + "/ramp_codes_from_" + end + ".txt");
        CHECK(held.count("code_mpu") == 1 && held.count("code_lpd") == 1 && held.count("ramp_temp_c") == 1);
        CHECK(held.count("ramp_temp_c") == 1 && held.at("ramp_temp_c") == 25);
    }

    // ramp inputs missing, garbled or alone
    const std::string lacking = scratch + "/levels_lacking.txt";
    std::ofstream(lacking) << "zout_p_level0_ohm = 50\nzout_n_level0_ohm = 50\nzout_p_level1_ohm = 50\n";
    // A ramp that cannot run prints none of its figures and leaves the link's.
    auto refused = [](const check::Run& run) {
        return run.status == 0 && run.figures.count("ramp_failed") == 1 && run.figures.at("ramp_failed") == 1.0 &&
               run.figures.count("ramp_impedance_max_ohm") == 0 && run.figures.count("ramp_checker_errors") == 0 &&
               run.figures.count("model_prbs15_eye_height_mv") == 1;
    };
    CHECK(ramped.figure("ramp_failed") == 0);
    CHECK(refused(check::run(link + ramp + " --ramp-levels " + lacking, scratch)));
    CHECK(refused(check::run(link + ramp + " --ramp-levels " + scratch + "/absent.txt", scratch)));
    CHECK(check::run(link + ramp + " --ramp-levels " + levels + " --ramp-ms 0", scratch).status == 2);
    CHECK(check::run(link + tables + pulses + " --ramp-cold " + cases + "/blocks_tt_0c.txt --ramp-levels " + levels,
                     scratch).status == 2);
    CHECK(check::run(link + tables + " --ramp-cold " + cases + "/blocks_tt_0c.txt --ramp-hot " + cases +
                         "/blocks_tt_105c.txt --ramp-levels " + levels, scratch).status == 2);
    CHECK(refused(check::run(link + tables + pulses + " --fir 0/0 --ramp-cold " + cases +
                             "/blocks_tt_0c.txt --ramp-hot " + cases + "/blocks_ss.txt --ramp-levels " + levels,
                             scratch)));

    // missing or garbled inputs fail
    CHECK(check::run(link + " --blocks " + scratch + "/absent.txt", scratch).status == 1);
    CHECK(check::run(link + tables + " --pulse-msb " + cases + "/pulse_lsb_far.txt --pulse-lsb " + cases +
                         "/pulse_lsb_far.txt", scratch).status == 1);
    CHECK(check::run(link + tables + " --pulse-msb " + cases + "/blocks_tt.txt --pulse-lsb " + cases +
                         "/pulse_lsb_far.txt", scratch).status == 1);
    CHECK(check::run(link + tables + " --comparator-fault sideways", scratch).status == 2);
    CHECK(check::run(link + tables + " --pulse-msb " + cases + "/pulse_msb_far.txt", scratch).status == 2);
    return check::finish("test_link_tool");
}

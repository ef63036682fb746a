// ==============================================================================
// analog.hpp
// Comparator, replica nodes and pads from a block table
// ==============================================================================
#pragma once

#include <string>

#include "lufrel/blocks.hpp"

namespace lufrel {

enum class ComparatorFault { none, stuck_low, stuck_high, equal_outputs, swapped_outputs };
enum class ReferenceFault { none, open, shorted };
enum class CircuitFault { none, pads_swapped, replica_pull_down_open, lsb_group_open };

ComparatorFault comparator_fault_named(const std::string& name);
ReferenceFault reference_fault_named(const std::string& name);
CircuitFault circuit_fault_named(const std::string& name);

struct Codes {
    int mpu = 32;
    int mpd = 32;
    int lpu = 32;
    int lpd = 32;
};

// Codes of the replica lines, which the searches drive apart from the driver
struct ReplicaCodes {
    int pu = 32;
    int pd = 32;
};

// Logic outputs that the analog side reads. The plane shares are the part of
// each plane's eight lines that are high.
struct AnalogInputs {
    Codes codes;
    ReplicaCodes replica;
    int cmp_trim     = 64;
    int sense_sel    = 0;
    bool sense_swap  = false;
    unsigned msel    = 0;
    unsigned lsel    = 0;
    double msb_high  = 0.0;
    double lsb_high  = 0.0;
    bool cal_enable  = false;
};

struct ComparatorOutputs {
    bool q  = false;
    bool qb = false;
};

struct AnalogSettings {
    double cmp_offset_v          = 0.0;
    double settle_tau_s          = 20e-9;
    ComparatorFault comparator   = ComparatorFault::none;
    ReferenceFault reference     = ReferenceFault::none;
    CircuitFault circuit         = CircuitFault::none;
};

class AnalogModel {
public:
    // The offset comes from the table unless the settings give one apart.
    AnalogModel(const BlockTable& blocks, const AnalogSettings& settings);
    static AnalogSettings settings_of(const BlockTable& blocks);

    // settled node voltages (V)
    double half() const { return 0.5 * vdd_; }
    double node_a(int code_pu) const;
    double node_b(int code_pu, int code_pd) const;
    double pad_differential(const Codes& codes, unsigned msel, unsigned lsel, double msb_high, double lsb_high) const;
    double level_differential(const Codes& codes, int level) const;
    double trim_differential(const Codes& codes) const;
    double residual_offset(int cmp_trim) const;

    // Impedance of side P at a level with every segment on the main stream,
    // from the tables at VDD/2. Side N at level k is side P at level 3 - k.
    double side_impedance(const Codes& codes, int level) const;

    // New conductance tables, as at another temperature, with the nodes kept
    // where they have settled and the comparator as it was.
    void retable(const BlockTable& blocks);

    // Codes nearest each node's target, searched over the table. A shift
    // moves the target, as a comparator offset does for one input polarity.
    int null_pull_up(double shift_v = 0.0) const;
    int null_pull_down(int code_pu, double shift_v = 0.0) const;
    int null_ratio(int code_mpu, int code_mpd, double shift_v = 0.0) const;

    // Nodes follow their targets as first-order lags, and the comparator
    // decides on the strobe's rising edge with its residual offset. The
    // table's polarity gives cmp_q the decision (1), its inverse (-1), or
    // leaves both outputs low (0).
    void settle(const AnalogInputs& inputs);
    void advance(const AnalogInputs& inputs, double seconds);
    ComparatorOutputs strobe(const AnalogInputs& inputs) const;
    double sensed(const AnalogInputs& inputs) const;

    const AnalogSettings& settings() const { return settings_; }
    double vdd() const { return vdd_; }
    double trim_step() const { return trim_step_; }
    int polarity() const { return polarity_; }

private:
    struct Targets {
        double a, b, pads;
    };
    Targets targets(const AnalogInputs& inputs) const;
    static double conductance(const std::vector<double>& table, int code);

    AnalogSettings settings_;
    double vdd_, ref_ohm_, load_ohm_, trim_step_;
    int polarity_;
    std::vector<double> rep_pu_, rep_pd_, mpu_, mpd_, lpu_, lpd_;
    Targets now_{0.0, 0.0, 0.0};
};

}  // namespace lufrel

// ==============================================================================
// analog.cpp
// Comparator, replica nodes and pads from a block table
// ==============================================================================
#include "lufrel/analog.hpp"

#include <cmath>
#include <cstdlib>
#include <stdexcept>

#include "lufrel/segments.hpp"

namespace lufrel {

namespace {

constexpr int kTrimMid = 64;

// Thevenin source of one pad side
struct Side {
    double up   = 0.0;
    double down = 0.0;
};

double differential(const Side& p, const Side& n, double vdd, double load_ohm) {
    const double p_total = p.up + p.down, n_total = n.up + n.down;
    if (!(p_total > 0.0 && n_total > 0.0))
        throw std::runtime_error("a pad side has no conducting network");
    const double open = vdd * (p.up / p_total - n.up / n_total);
    return open * load_ohm / (load_ohm + 1.0 / p_total + 1.0 / n_total);
}

// Each segment drives its share of the group, the inverted streams taking the
// complement of the plane's data.
void add_group(Side& p, Side& n, unsigned selects, double high, double g_up, double g_down) {
    for (int segment = 0; segment < kSegments; ++segment) {
        const double share = double(kSegmentSize[std::size_t(segment)]) / kTwentieths;
        const double on    = segment_tap(selects, segment) == Tap::main ? high : 1.0 - high;
        p.up += share * on * g_up;
        p.down += share * (1.0 - on) * g_down;
        n.up += share * (1.0 - on) * g_up;
        n.down += share * on * g_down;
    }
}

}  // namespace

ComparatorFault comparator_fault_named(const std::string& name) {
    if (name == "none")
        return ComparatorFault::none;
    if (name == "stuck_low")
        return ComparatorFault::stuck_low;
    if (name == "stuck_high")
        return ComparatorFault::stuck_high;
    if (name == "equal_outputs")
        return ComparatorFault::equal_outputs;
    if (name == "swapped_outputs")
        return ComparatorFault::swapped_outputs;
    throw std::invalid_argument("unknown comparator fault '" + name + "'");
}

ReferenceFault reference_fault_named(const std::string& name) {
    if (name == "none")
        return ReferenceFault::none;
    if (name == "open")
        return ReferenceFault::open;
    if (name == "shorted")
        return ReferenceFault::shorted;
    throw std::invalid_argument("unknown reference fault '" + name + "'");
}

CircuitFault circuit_fault_named(const std::string& name) {
    if (name == "none")
        return CircuitFault::none;
    if (name == "pads_swapped")
        return CircuitFault::pads_swapped;
    if (name == "replica_pull_down_open")
        return CircuitFault::replica_pull_down_open;
    if (name == "lsb_group_open")
        return CircuitFault::lsb_group_open;
    throw std::invalid_argument("unknown circuit fault '" + name + "'");
}

// ------------------------------------------------------------------------------
// Static nodes
// ------------------------------------------------------------------------------

AnalogSettings AnalogModel::settings_of(const BlockTable& blocks) {
    AnalogSettings settings;
    settings.cmp_offset_v = blocks.number("cmp_offset_v");
    return settings;
}

AnalogModel::AnalogModel(const BlockTable& blocks, const AnalogSettings& settings)
    : settings_(settings),
      vdd_(blocks.number("vdd")),
      ref_ohm_(blocks.number("ref_ohm")),
      load_ohm_(blocks.number("load_ohm")),
      trim_step_(blocks.number("cmp_trim_step_v")),
      polarity_(int(std::lround(blocks.number("cmp_polarity")))),
      rep_pu_(blocks.table("g_rep_pu")),
      rep_pd_(blocks.table("g_rep_pd")),
      mpu_(blocks.table("g_mpu")),
      mpd_(blocks.table("g_mpd")),
      lpu_(blocks.table("g_lpu")),
      lpd_(blocks.table("g_lpd")) {
    if (!(settings.settle_tau_s > 0.0))
        throw std::invalid_argument("settling time constant must be positive");
    if (double(polarity_) != blocks.number("cmp_polarity") || std::abs(polarity_) > 1)
        throw std::invalid_argument(blocks.path + ": cmp_polarity must be 1, -1 or 0");
}

double AnalogModel::conductance(const std::vector<double>& table, int code) {
    if (code < 0 || code >= kCodes)
        throw std::out_of_range("trim code " + std::to_string(code) + " is outside 0 to 63");
    return table[std::size_t(code)];
}

double AnalogModel::node_a(int code_pu) const {
    const double up = conductance(rep_pu_, code_pu);
    switch (settings_.reference) {
    case ReferenceFault::open:
        return vdd_;
    case ReferenceFault::shorted:
        return 0.0;
    case ReferenceFault::none:
        break;
    }
    return vdd_ * up / (up + 1.0 / ref_ohm_);
}

double AnalogModel::node_b(int code_pu, int code_pd) const {
    const double up   = conductance(rep_pu_, code_pu);
    const double down = settings_.circuit == CircuitFault::replica_pull_down_open ? 0.0 : conductance(rep_pd_, code_pd);
    return vdd_ * up / (up + down);
}

double AnalogModel::pad_differential(const Codes& codes, unsigned msel, unsigned lsel, double msb_high,
                                     double lsb_high) const {
    Side p, n;
    add_group(p, n, msel, msb_high, conductance(mpu_, codes.mpu), conductance(mpd_, codes.mpd));
    if (settings_.circuit != CircuitFault::lsb_group_open)
        add_group(p, n, lsel, lsb_high, conductance(lpu_, codes.lpu), conductance(lpd_, codes.lpd));
    return differential(p, n, vdd_, load_ohm_);
}

double AnalogModel::level_differential(const Codes& codes, int level) const {
    if (level < 0 || level > 3)
        throw std::invalid_argument("PAM4 level " + std::to_string(level) + " is outside 0 to 3");
    return pad_differential(codes, 0u, 0u, double(level >> 1), double(level & 1));
}

// MSB data low with segments 0 and 4 on the pre stream, LSB data high on main.
double AnalogModel::trim_differential(const Codes& codes) const {
    const unsigned msel = 1u | (1u << 8);
    return pad_differential(codes, msel, 0u, 0.0, 1.0);
}

double AnalogModel::side_impedance(const Codes& codes, int level) const {
    if (level < 0 || level > 3)
        throw std::invalid_argument("PAM4 level " + std::to_string(level) + " is outside 0 to 3");
    const double msb = (level >> 1) != 0 ? conductance(mpu_, codes.mpu) : conductance(mpd_, codes.mpd);
    const double lsb = (level & 1) != 0 ? conductance(lpu_, codes.lpu) : conductance(lpd_, codes.lpd);
    return 1.0 / (msb + lsb);
}

void AnalogModel::retable(const BlockTable& blocks) {
    rep_pu_ = blocks.table("g_rep_pu");
    rep_pd_ = blocks.table("g_rep_pd");
    mpu_    = blocks.table("g_mpu");
    mpd_    = blocks.table("g_mpd");
    lpu_    = blocks.table("g_lpu");
    lpd_    = blocks.table("g_lpd");
}

double AnalogModel::residual_offset(int cmp_trim) const {
    return settings_.cmp_offset_v + double(cmp_trim - kTrimMid) * trim_step_;
}

// ------------------------------------------------------------------------------
// Codes nearest the targets
// ------------------------------------------------------------------------------

int AnalogModel::null_pull_up(double shift_v) const {
    const double target = half() + shift_v;
    int best            = 0;
    for (int code = 1; code < kCodes; ++code)
        if (std::fabs(node_a(code) - target) < std::fabs(node_a(best) - target))
            best = code;
    return best;
}

int AnalogModel::null_pull_down(int code_pu, double shift_v) const {
    const double target = half() + shift_v;
    int best            = 0;
    for (int code = 1; code < kCodes; ++code)
        if (std::fabs(node_b(code_pu, code) - target) < std::fabs(node_b(code_pu, best) - target))
            best = code;
    return best;
}

int AnalogModel::null_ratio(int code_mpu, int code_mpd, double shift_v) const {
    int best         = -1;
    double best_diff = 0.0;
    for (int t = 0; t < kCodes; ++t) {
        const Codes codes{code_mpu, code_mpd, code_mpu + t - 32, code_mpd + t - 32};
        if (codes.lpu < 0 || codes.lpu >= kCodes || codes.lpd < 0 || codes.lpd >= kCodes)
            continue;
        const double diff = std::fabs(trim_differential(codes) - shift_v);
        if (best < 0 || diff < best_diff) {
            best      = t;
            best_diff = diff;
        }
    }
    return best;
}

// ------------------------------------------------------------------------------
// Settling and decisions
// ------------------------------------------------------------------------------

AnalogModel::Targets AnalogModel::targets(const AnalogInputs& inputs) const {
    Targets target{0.0, 0.0, 0.0};
    if (inputs.cal_enable) {
        target.a = node_a(inputs.replica.pu);
        target.b = node_b(inputs.replica.pu, inputs.replica.pd);
    }
    target.pads = pad_differential(inputs.codes, inputs.msel, inputs.lsel, inputs.msb_high, inputs.lsb_high);
    return target;
}

void AnalogModel::settle(const AnalogInputs& inputs) { now_ = targets(inputs); }

void AnalogModel::advance(const AnalogInputs& inputs, double seconds) {
    const Targets target = targets(inputs);
    const double follow  = 1.0 - std::exp(-seconds / settings_.settle_tau_s);
    now_.a += follow * (target.a - now_.a);
    now_.b += follow * (target.b - now_.b);
    now_.pads += follow * (target.pads - now_.pads);
}

double AnalogModel::sensed(const AnalogInputs& inputs) const {
    double difference = 0.0;
    switch (inputs.sense_sel) {
    case 0:
        difference = 0.0;
        break;
    case 1:
        difference = now_.a - half();
        break;
    case 2:
        difference = now_.b - half();
        break;
    case 3:
        difference = settings_.circuit == CircuitFault::pads_swapped ? -now_.pads : now_.pads;
        break;
    default:
        throw std::invalid_argument("sense_sel " + std::to_string(inputs.sense_sel) + " is outside 0 to 3");
    }
    return inputs.sense_swap ? -difference : difference;
}

ComparatorOutputs AnalogModel::strobe(const AnalogInputs& inputs) const {
    if (!inputs.cal_enable)
        return {false, false};
    switch (settings_.comparator) {
    case ComparatorFault::stuck_low:
        return {false, true};
    case ComparatorFault::stuck_high:
        return {true, false};
    case ComparatorFault::equal_outputs:
        return {false, false};
    default:
        break;
    }
    // polarity of the table, then a planted swap
    const bool above = sensed(inputs) + residual_offset(inputs.cmp_trim) > 0.0;
    ComparatorOutputs outputs{false, false};
    if (polarity_ > 0)
        outputs = {above, !above};
    else if (polarity_ < 0)
        outputs = {!above, above};
    if (settings_.comparator == ComparatorFault::swapped_outputs)
        return {outputs.qb, outputs.q};
    return outputs;
}

}  // namespace lufrel

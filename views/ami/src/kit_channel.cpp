// ==============================================================================
// kit_channel.cpp
// Channel response from the view kit and the board
// ==============================================================================
#include "lufrel/kit_channel.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace lufrel::ami {

namespace {

constexpr double kPi = 3.14159265358979323846;

const char* const kBoardColumns[13] = {"frequency",    "real(load_pp)", "imag(load_pp)", "real(load_np)", "imag(load_np)",
                                       "real(far_p)",  "imag(far_p)",   "real(load_pn)", "imag(load_pn)", "real(load_nn)",
                                       "imag(load_nn)", "real(far_n)",  "imag(far_n)"};

// Solves a x = b by Gaussian elimination with partial pivoting
template <std::size_t N>
std::array<Complex, N> solve(std::array<std::array<Complex, N>, N> a, std::array<Complex, N> b) {
    for (std::size_t k = 0; k < N; ++k) {
        std::size_t pivot = k;
        for (std::size_t r = k + 1; r < N; ++r)
            if (std::abs(a[r][k]) > std::abs(a[pivot][k]))
                pivot = r;
        if (!(std::abs(a[pivot][k]) > 0.0))
            throw std::runtime_error("singular network matrix");
        std::swap(a[k], a[pivot]);
        std::swap(b[k], b[pivot]);
        for (std::size_t r = k + 1; r < N; ++r) {
            const Complex factor = a[r][k] / a[k][k];
            for (std::size_t c = k; c < N; ++c)
                a[r][c] -= factor * a[k][c];
            b[r] -= factor * b[k];
        }
    }
    std::array<Complex, N> x{};
    for (std::size_t k = N; k-- > 0;) {
        Complex sum = b[k];
        for (std::size_t c = k + 1; c < N; ++c)
            sum -= a[k][c] * x[c];
        x[k] = sum / a[k][k];
    }
    return x;
}

// Y = (I - S)(I + S)^-1 / Z0, column by column: Y (I + S) = (I - S) / Z0,
// so row r of Y solves (I + S)^T y = (I - S)^T row r / Z0.
lufrel::package::FourPort admittance_of(const lufrel::package::FourPort& s, double z0) {
    std::array<std::array<Complex, 4>, 4> plus_t{};
    for (std::size_t r = 0; r < 4; ++r)
        for (std::size_t c = 0; c < 4; ++c)
            plus_t[c][r] = s[r][c] + (r == c ? 1.0 : 0.0);
    lufrel::package::FourPort y{};
    for (std::size_t r = 0; r < 4; ++r) {
        std::array<Complex, 4> rhs{};
        for (std::size_t c = 0; c < 4; ++c)
            rhs[c] = ((r == c ? 1.0 : 0.0) - s[r][c]) / z0;
        y[r] = solve<4>(plus_t, rhs);
    }
    return y;
}

}  // namespace

// ------------------------------------------------------------------------------
// Board load
// ------------------------------------------------------------------------------

BoardLoad read_board_load(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open file");
    BoardLoad load;
    int number = 0, headers = 0;
    for (std::string line; std::getline(file, line);) {
        ++number;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;
        if (fields[0] == "frequency") {
            if (fields.size() != 13)
                throw std::runtime_error(where + "a header of " + std::to_string(fields.size()) + " columns, not 13");
            for (std::size_t k = 0; k < 13; ++k)
                if (fields[k] != kBoardColumns[k])
                    throw std::runtime_error(where + "column " + std::to_string(k + 1) + " is " + fields[k] +
                                             ", not " + kBoardColumns[k]);
            ++headers;
            continue;
        }
        if (headers == 0)
            throw std::runtime_error(where + "data before the header");
        if (fields.size() != 13)
            throw std::runtime_error(where + std::to_string(fields.size()) + " columns, not 13");
        std::array<double, 13> value{};
        for (std::size_t k = 0; k < 13; ++k) {
            char* end = nullptr;
            errno = 0;
            value[k] = std::strtod(fields[k].c_str(), &end);
            if (end == fields[k].c_str() || *end != '\0' || errno != 0 || !std::isfinite(value[k]))
                throw std::runtime_error(where + "'" + fields[k] + "' is not a number");
        }
        if (!load.hertz.empty() && value[0] <= load.hertz.back())
            throw std::runtime_error(where + "frequency does not rise");
        load.hertz.push_back(value[0]);
        load.admittance.push_back({{{Complex(value[1], value[2]), Complex(value[7], value[8])},
                                    {Complex(value[3], value[4]), Complex(value[9], value[10])}}});
        load.transfer.push_back({Complex(value[5], value[6]), Complex(value[11], value[12])});
    }
    if (load.hertz.size() < 2)
        throw std::runtime_error(path + ": fewer than two frequencies");
    return load;
}

std::string board_deck(const std::string& channel_file, const Receiver& receiver, const std::vector<double>& hertz,
                       const std::string& out_file) {
    if (hertz.size() < 3 || hertz[0] != 0.0 || !(hertz[1] > 0.0))
        throw std::runtime_error("the frequency grid must start at 0 Hz and hold at least two more points");
    const double step = hertz[1];
    for (std::size_t k = 2; k < hertz.size(); ++k)
        if (std::fabs(hertz[k] - double(k) * step) > 1e-6 * step)
            throw std::runtime_error("the frequency grid is not uniform at " + std::to_string(hertz[k]) + " Hz");
    if (!(receiver.pad_farad >= 0) || !(receiver.ohm > 0) || !(receiver.tap_farad > 0))
        throw std::runtime_error("the receiver needs a pad capacitance, a positive resistance and a tap capacitance");

    char text[512];
    std::ostringstream deck;
    deck << "* Board route and receiver seen from the package pins\n";
    deck << ".include " << channel_file << "\n\n";
    for (const char* copy : {"p", "n"}) {
        std::snprintf(text, sizeof text,
                      "* pin %s driven\n"
                      "Vpin_%s_p pin_%s_p 0 dc 0 ac %d\n"
                      "Vpin_%s_n pin_%s_n 0 dc 0 ac %d\n"
                      "Xboard_%s_p pin_%s_p far_%s_p 0 board_route\n"
                      "Xboard_%s_n pin_%s_n far_%s_n 0 board_route\n"
                      "Cpad_%s_p far_%s_p 0 %.6g\n"
                      "Cpad_%s_n far_%s_n 0 %.6g\n"
                      "Rrx_%s_p far_%s_p tap_%s %.6g\n"
                      "Rrx_%s_n far_%s_n tap_%s %.6g\n"
                      "Ctap_%s tap_%s 0 %.6g\n\n",
                      copy, copy, copy, copy[0] == 'p' ? 1 : 0, copy, copy, copy[0] == 'n' ? 1 : 0, copy, copy, copy,
                      copy, copy, copy, copy, copy, receiver.pad_farad, copy, copy, receiver.pad_farad, copy, copy,
                      copy, receiver.ohm, copy, copy, copy, receiver.ohm, copy, copy, receiver.tap_farad);
        deck << text;
    }
    const std::string vectors =
        "let load_pp = -i(vpin_p_p)\nlet load_np = -i(vpin_p_n)\nlet far_p = v(far_p_p) - v(far_p_n)\n"
        "let load_pn = -i(vpin_n_p)\nlet load_nn = -i(vpin_n_n)\nlet far_n = v(far_n_p) - v(far_n_n)\n";
    const std::string write = "wrdata " + out_file +
                              " real(load_pp) imag(load_pp) real(load_np) imag(load_np) real(far_p) imag(far_p)"
                              " real(load_pn) imag(load_pn) real(load_nn) imag(load_nn) real(far_n) imag(far_n)\n";
    deck << ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\nset appendwrite\n";
    deck << "ac lin 1 1 1\n" << vectors << write;
    std::snprintf(text, sizeof text, "ac lin %zu %.10g %.10g\n", hertz.size() - 1, hertz[1], hertz.back());
    deck << text << vectors << write << ".endc\n.end\n";
    return deck.str();
}

// ------------------------------------------------------------------------------
// Channel response
// ------------------------------------------------------------------------------

std::array<Complex, 2> source_transfer(const lufrel::package::FourPort& package, double reference_ohm,
                                       const std::array<std::array<Complex, 2>, 2>& load_admittance,
                                       const std::array<Complex, 2>& load_transfer,
                                       const std::array<double, 2>& source_ohm, double c_comp, double hertz) {
    // nodes: txp driver, txn driver, txp pin, txn pin
    const auto y = admittance_of(package, reference_ohm);
    std::array<std::array<Complex, 4>, 4> a{};
    for (std::size_t r = 0; r < 4; ++r)
        for (std::size_t c = 0; c < 4; ++c)
            a[r][c] = y[r][c];
    const Complex capacitance(0.0, 2 * kPi * hertz * c_comp);
    for (std::size_t side = 0; side < 2; ++side) {
        a[side][side] += 1.0 / source_ohm[side] + capacitance;
        for (std::size_t c = 0; c < 2; ++c)
            a[2 + side][2 + c] += load_admittance[side][c];
    }

    std::array<Complex, 2> transfer{};
    for (std::size_t side = 0; side < 2; ++side) {
        std::array<Complex, 4> current{};
        current[side] = 1.0 / source_ohm[side];
        const auto v     = solve<4>(a, current);
        transfer[side]   = load_transfer[0] * v[2] + load_transfer[1] * v[3];
    }
    return transfer;
}

ChannelResponse channel_response(const EdgeSource& rising, const EdgeSource& falling, double c_comp,
                                 const lufrel::package::Touchstone& package, const BoardLoad& board,
                                 std::size_t count) {
    const double dt = rising.step;
    if (!(dt > 0) || std::fabs(falling.step - dt) > 1e-9 * dt)
        throw std::runtime_error("both edge sources must share one positive time step");
    if (rising.volts.size() < 2 || falling.volts.size() < 2 || count < 2)
        throw std::runtime_error("the edge sources and the response need at least two samples");

    // frequency grid
    const auto& hz = package.hertz;
    if (hz.size() < 3 || hz[0] != 0.0)
        throw std::runtime_error("the package's frequencies must start at 0 Hz");
    const double df = hz[1];
    for (std::size_t k = 1; k < hz.size(); ++k)
        if (std::fabs(hz[k] - double(k) * df) > 1e-6 * df)
            throw std::runtime_error("the package's frequencies are not uniform at " + std::to_string(hz[k]) + " Hz");
    if (board.hertz.size() != hz.size())
        throw std::runtime_error("the board load holds " + std::to_string(board.hertz.size()) +
                                 " frequencies and the package " + std::to_string(hz.size()));
    if (!(board.hertz[0] <= 1.0))
        throw std::runtime_error("the board load's first frequency is not at DC");
    for (std::size_t k = 1; k < hz.size(); ++k)
        if (std::fabs(board.hertz[k] - hz[k]) > 1e-6 * hz[k])
            throw std::runtime_error("the board load's frequency " + std::to_string(board.hertz[k]) +
                                     " Hz is not the package's " + std::to_string(hz[k]) + " Hz");
    if (1.0 / df < double(count) * dt)
        throw std::runtime_error("the package's frequency step is too coarse for a response this long");

    // transfer of each side
    std::vector<std::array<Complex, 2>> transfer(hz.size());
    for (std::size_t k = 0; k < hz.size(); ++k)
        transfer[k] = source_transfer(package.data[k], package.reference_ohm, board.admittance[k], board.transfer[k],
                                      {rising.ohm, falling.ohm}, c_comp, hz[k]);

    // source increments, centred
    const std::vector<double>* volts[2] = {&rising.volts, &falling.volts};
    const std::size_t length = std::max(rising.volts.size(), falling.volts.size());
    std::vector<std::array<double, 2>> increment(length);
    for (std::size_t side = 0; side < 2; ++side) {
        const auto& v = *volts[side];
        const auto at = [&](long n) { return v[std::size_t(std::clamp(n, 0L, long(v.size()) - 1))]; };
        for (long n = 0; n < long(length); ++n)
            increment[std::size_t(n)][side] = (at(n + 1) - at(n - 1)) / 2;
    }

    // impulse response of each side at lags -length .. count, by the inverse
    // transform of the band the package covers
    const long first = -long(length), lags = long(count) + long(length);
    std::vector<std::array<double, 2>> impulse_of(std::size_t(lags), {0.0, 0.0});
    for (std::size_t k = 0; k < hz.size(); ++k) {
        const double weight = k == 0 ? df : 2 * df;
        const Complex rotate = std::polar(1.0, 2 * kPi * hz[k] * dt);
        for (std::size_t side = 0; side < 2; ++side) {
            Complex phasor = transfer[k][side] * std::polar(1.0, 2 * kPi * hz[k] * double(first) * dt);
            for (long m = 0; m < lags; ++m) {
                impulse_of[std::size_t(m)][side] += weight * phasor.real();
                phasor *= rotate;
            }
        }
    }

    // far end, then its derivative as the unit-input impulse response
    ChannelResponse response;
    response.step = dt;
    response.impulse.assign(count, 0.0);
    for (std::size_t m = 0; m < count; ++m) {
        double sum = 0.0;
        for (std::size_t n = 0; n < length; ++n) {
            const long lag = long(m) - long(n) - first;
            sum += increment[n][0] * impulse_of[std::size_t(lag)][0] + increment[n][1] * impulse_of[std::size_t(lag)][1];
        }
        response.impulse[m] = sum;
    }
    const double initial = transfer[0][0].real() * rising.volts.front() + transfer[0][1].real() * falling.volts.front();
    response.far.resize(count);
    double level = initial;
    for (std::size_t m = 0; m < count; ++m) {
        level += response.impulse[m] * dt;
        response.far[m] = level;
    }
    response.swing = response.far.back() - initial;
    if (!std::isfinite(response.swing) || std::fabs(response.swing) < 1e-6)
        throw std::runtime_error("the channel response has no settled swing");
    return response;
}

// ------------------------------------------------------------------------------
// Pulse comparison
// ------------------------------------------------------------------------------

double sample_at(const std::vector<double>& samples, double index) {
    if (samples.empty() || index < 0.0 || index > double(samples.size() - 1))
        return 0.0;
    const auto low     = std::size_t(std::floor(index));
    const double part  = index - double(low);
    const double after = low + 1 < samples.size() ? samples[low + 1] : samples[low];
    return samples[low] + part * (after - samples[low]);
}

double best_shift(const std::vector<double>& reference, const std::vector<double>& other, long limit) {
    if (reference.empty() || other.empty() || limit < 1)
        throw std::invalid_argument("best_shift needs two responses and a positive search limit");
    const auto misfit = [&](double shift) {
        double sum = 0.0;
        for (std::size_t i = 0; i < reference.size(); ++i) {
            const double d = reference[i] - sample_at(other, double(i) + shift);
            sum += d * d;
        }
        return sum;
    };
    long whole = 0;
    double lowest = std::numeric_limits<double>::infinity();
    for (long s = -limit; s <= limit; ++s) {
        const double value = misfit(double(s));
        if (value < lowest) {
            lowest = value;
            whole  = s;
        }
    }
    double best = double(whole);
    for (int k = -32; k <= 32; ++k) {
        const double shift = double(whole) + k / 32.0, value = misfit(shift);
        if (value < lowest) {
            lowest = value;
            best   = shift;
        }
    }
    return best;
}

double shifted_difference_pct(const std::vector<double>& reference, const std::vector<double>& other, double shift) {
    double peak = 0.0;
    for (double value : reference)
        peak = std::max(peak, std::fabs(value));
    if (!(peak > 0.0) || !std::isfinite(peak))
        throw std::invalid_argument("the reference response is flat");
    if (double(reference.size() - 1) + shift > double(other.size() - 1))
        throw std::invalid_argument("the compared response ends before the reference");
    double worst = 0.0;
    for (std::size_t i = 0; i < reference.size(); ++i)
        worst = std::max(worst, std::fabs(reference[i] - sample_at(other, double(i) + shift)));
    return 100.0 * worst / peak;
}

}  // namespace lufrel::ami

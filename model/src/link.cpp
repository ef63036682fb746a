// ==============================================================================
// link.cpp
// Far-end link by pulse superposition, FIR choice and error rate
// ==============================================================================
#include "lufrel/link.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "lufrel/prbs.hpp"
#include "lufrel/waveform.hpp"

namespace lufrel {

namespace {

constexpr long kUi = kSamplesPerUi;

std::string lower(std::string text) {
    for (auto& c : text)
        c = char(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool whole_number(const std::string& text, int& value) {
    if (text.empty())
        return false;
    std::size_t used = 0;
    try {
        value = std::stoi(text, &used);
    } catch (const std::exception&) {
        return false;
    }
    return used == text.size();
}

// Header words: group, end and setting.
void read_header(const std::string& line, Pulse& pulse) {
    std::string text = lower(line);
    const std::string where = pulse.path + " line 1";

    // setting as a bracket, minus signs allowed
    const auto open = text.find('['), close = text.find(']');
    bool found = false;
    if (open != std::string::npos && close != std::string::npos && close > open) {
        std::istringstream taps(text.substr(open + 1, close - open - 1));
        double pre = 0, main = 0, post = 0;
        std::string extra;
        if (!(taps >> pre >> main >> post) || (taps >> extra))
            throw std::runtime_error(where + ": tap setting in brackets needs three numbers");
        pulse.setting = {int(std::lround(std::fabs(pre))), int(std::lround(std::fabs(post)))};
        if (std::lround(std::fabs(pre) + std::fabs(main) + std::fabs(post)) != kTwentieths)
            throw std::runtime_error(where + ": tap setting in brackets must add up to 20 twentieths");
        found = true;
        text.erase(open, close - open + 1);
    }

    for (char& c : text)
        if (c == '=' || c == ',' || c == ':' || c == '#' || c == ';')
            c = ' ';
    std::istringstream words(text);
    std::vector<std::string> word;
    for (std::string w; words >> w;)
        word.push_back(w);
    bool has_pre = false, has_post = false;
    for (std::size_t i = 0; i < word.size(); ++i) {
        if (word[i] == "msb" || word[i] == "lsb")
            pulse.group = word[i];
        else if (word[i] == "near" || word[i] == "far")
            pulse.end = word[i];
        else if ((word[i] == "pre" || word[i] == "post") && i + 1 < word.size()) {
            int value = 0;
            if (!whole_number(word[i + 1], value))
                continue;
            (word[i] == "pre" ? pulse.setting.pre : pulse.setting.post) = std::abs(value);
            (word[i] == "pre" ? has_pre : has_post) = true;
        } else if (word[i] == "codes") {
            pulse.codes.clear();
            int value = 0;
            for (std::size_t j = i + 1; j < word.size() && j <= i + 4 && whole_number(word[j], value); ++j)
                pulse.codes.push_back(value);
            if (pulse.codes.size() != 4)
                throw std::runtime_error(where + ": 'codes' must be followed by the four trim codes");
        }
    }
    if (pulse.group.empty())
        throw std::runtime_error(where + ": header names no group (msb or lsb)");
    if (pulse.end.empty())
        throw std::runtime_error(where + ": header names no end (near or far)");
    if (!found && !(has_pre && has_post))
        throw std::runtime_error(where + ": header gives no tap setting ('pre P post Q' or [P M Q])");
    if (pulse.setting.pre < 0 || pulse.setting.post < 0 || pulse.setting.main() <= 0)
        throw std::runtime_error(where + ": tap setting leaves no main cursor");
}

// Effective sample of a group pulse, zero outside its record.
double at(const std::vector<double>& g, long index) {
    return (index >= 0 && index < long(g.size())) ? g[std::size_t(index)] : 0.0;
}

long ceil_div(long a, long b) {
    long q = a / b;
    if ((a % b != 0) && ((a < 0) == (b < 0)))
        ++q;
    return q;
}

// Cursor d of a group at a sample, index i of a FIR pulse at time (i - 64).
std::vector<double> group_cursors(const std::vector<double>& g, long sample, long first) {
    std::vector<double> cursors;
    for (long d = first;; ++d) {
        const long index = sample + kUi * d + kUi;
        if (index >= long(g.size()))
            break;
        cursors.push_back(at(g, index));
    }
    return cursors;
}

long first_cursor(long sample) { return ceil_div(-sample - kUi, kUi); }

double log_add(double a, double b) {
    if (a == -std::numeric_limits<double>::infinity())
        return b;
    if (b == -std::numeric_limits<double>::infinity())
        return a;
    const double high = std::max(a, b), low = std::min(a, b);
    return high + std::log1p(std::exp(low - high));
}

}  // namespace

// ------------------------------------------------------------------------------
// Pulse files
// ------------------------------------------------------------------------------

Pulse read_pulse(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open pulse file " + path);
    Pulse pulse;
    pulse.path = path;
    std::string line;
    if (!std::getline(in, line))
        throw std::runtime_error(path + ": empty pulse file");
    read_header(line, pulse);

    std::vector<double> time, value;
    std::size_t line_number = 1;
    while (std::getline(in, line)) {
        ++line_number;
        const auto start = line.find_first_not_of(" \t\r");
        if (start == std::string::npos || line[start] == '#')
            continue;
        std::istringstream fields(line);
        double t = 0.0, v = 0.0;
        std::string extra;
        if (!(fields >> t >> v) || (fields >> extra) || !std::isfinite(t) || !std::isfinite(v))
            throw std::runtime_error(path + " line " + std::to_string(line_number) +
                                     ": expected two numbers, time (s) and voltage (V)");
        if (!time.empty() && !(t > time.back()))
            throw std::runtime_error(path + " line " + std::to_string(line_number) + ": time does not increase");
        time.push_back(t);
        value.push_back(v);
    }
    if (time.size() < 2)
        throw std::runtime_error(path + ": pulse file holds fewer than two samples");

    const double step = kUnitInterval / kSamplesPerUi;
    for (std::size_t i = 1; i < time.size(); ++i)
        if (std::fabs(time[i] - time[i - 1] - step) > 0.01 * step)
            throw std::runtime_error(path + ": sample " + std::to_string(i) + " is not UI/64 after the one before");
    if (std::fabs(time.front()) > 0.01 * step)
        throw std::runtime_error(path + ": first sample is not at time 0");
    const double length_ui = (time.back() - time.front()) / kUnitInterval;
    if (length_ui < kPulseMinimumUi - 0.01)
        throw std::runtime_error(path + ": pulse is " + std::to_string(length_ui) + " UI long, fewer than 110");

    // A first sample a rounding error after zero starts the grid.
    const double shift = time.front();
    for (auto& t : time)
        t -= shift;
    std::size_t count = std::size_t(std::floor(time.back() / step + 1e-6)) + 1;
    while (count > 1 && double(count - 1) * step > time.back())
        --count;
    pulse.samples = resample(time, value, 0.0, step, count);
    return pulse;
}

double pulse_tail(const std::vector<double>& samples) {
    if (samples.size() < std::size_t(kUi))
        throw std::invalid_argument("pulse record is shorter than one UI");
    double sum = 0.0;
    for (auto i = samples.size() - std::size_t(kUi); i < samples.size(); ++i)
        sum += samples[i];
    return sum / double(kUi);
}

// Every phase of the UI is a tridiagonal system in the main response y:
// main y[m] - pre y[m+1] - post y[m-1] = x[m], zero beyond the record.
std::vector<double> main_response(const Pulse& pulse) {
    const double pre  = double(pulse.setting.pre) / kTwentieths;
    const double post = double(pulse.setting.post) / kTwentieths;
    const double main = double(pulse.setting.main()) / kTwentieths;
    const auto& x     = pulse.samples;
    std::vector<double> y(x.size(), 0.0);

    for (long phase = 0; phase < kUi; ++phase) {
        std::vector<std::size_t> index;
        for (std::size_t i = std::size_t(phase); i < x.size(); i += std::size_t(kUi))
            index.push_back(i);
        const std::size_t n = index.size();
        if (n == 0)
            continue;
        std::vector<double> c(n, 0.0), d(n, 0.0);
        for (std::size_t m = 0; m < n; ++m) {
            const double pivot = main - (m > 0 ? -post * c[m - 1] : 0.0);
            if (std::fabs(pivot) < 1e-9)
                throw std::runtime_error(pulse.path + ": tap setting cannot be removed from the pulse");
            c[m] = -pre / pivot;
            d[m] = (x[index[m]] - (m > 0 ? -post * d[m - 1] : 0.0)) / pivot;
        }
        for (std::size_t m = n; m-- > 0;) {
            const double next = m + 1 < n ? y[index[m + 1]] : 0.0;
            y[index[m]]       = d[m] - c[m] * next;
        }
    }
    return y;
}

// ------------------------------------------------------------------------------
// Superposition
// ------------------------------------------------------------------------------

std::vector<double> fir_pulse(const std::vector<double>& main, const FirSetting& setting) {
    const double pre = double(setting.pre) / kTwentieths, post = double(setting.post) / kTwentieths;
    const double cursor = double(setting.main()) / kTwentieths;
    std::vector<double> g(main.size() + 2 * std::size_t(kUi), 0.0);
    for (std::size_t i = 0; i < g.size(); ++i) {
        const long t = long(i) - kUi;
        g[i]         = cursor * at(main, t) - pre * at(main, t + kUi) - post * at(main, t - kUi);
    }
    return g;
}

// ------------------------------------------------------------------------------
// Serializer timing
// ------------------------------------------------------------------------------

namespace {

const char* const kPlaneNames[2]     = {"m", "l"};
const char* const kTapNames[3]       = {"pre", "main", "post"};
const char* const kDirectionNames[2] = {"fall", "rise"};

}  // namespace

std::size_t SerializerTiming::index(int plane, int tap, int output, int window, int direction) {
    if (plane < 0 || plane > 1 || tap < 0 || tap > 2 || output < 0 || output > 1 || window < 0 ||
        window >= kWindows || direction < 0 || direction > 1)
        throw std::out_of_range("serializer timing entry outside the table");
    return std::size_t((((plane * 3 + tap) * 2 + output) * kWindows + window) * 2 + direction);
}

bool SerializerTiming::zero() const {
    return std::all_of(offset_.begin(), offset_.end(), [](double value) { return value == 0.0; });
}

double SerializerTiming::window_mean(int window) const {
    double sum = 0.0;
    for (int plane = 0; plane < 2; ++plane)
        for (int tap = 0; tap < 3; ++tap)
            for (int output = 0; output < 2; ++output)
                for (int direction = 0; direction < 2; ++direction)
                    sum += at(plane, tap, output, window, direction);
    return sum / 24.0;
}

SerializerTiming serializer_timing_of(const std::map<std::string, double>& serializer_figures) {
    // in ps until the mean is taken, so that equal crossings give exactly none
    SerializerTiming crossing_ps;
    double sum = 0.0;
    for (int plane = 0; plane < 2; ++plane)
        for (int tap = 0; tap < 3; ++tap)
            for (int output = 0; output < 2; ++output)
                for (int window = 0; window < kWindows; ++window)
                    for (int direction = 0; direction < 2; ++direction) {
                        const std::string name = std::string("crossing_") + kPlaneNames[plane] + "_" +
                                                 kTapNames[tap] + (output ? "b" : "") + "_w" +
                                                 std::to_string(window) + "_" + kDirectionNames[direction] + "_ps";
                        const auto found = serializer_figures.find(name);
                        if (found == serializer_figures.end())
                            throw std::runtime_error("the serializer figures hold no " + name +
                                                     ", so the serializer's record gave that output no such "
                                                     "crossing in that window or was not read");
                        if (!std::isfinite(found->second))
                            throw std::runtime_error(name + " is not a finite number");
                        crossing_ps.set(plane, tap, output, window, direction, found->second);
                        sum += found->second;
                    }
    const double mean = sum / 96.0;
    SerializerTiming timing;
    for (int plane = 0; plane < 2; ++plane)
        for (int tap = 0; tap < 3; ++tap)
            for (int output = 0; output < 2; ++output)
                for (int window = 0; window < kWindows; ++window)
                    for (int direction = 0; direction < 2; ++direction) {
                        const double value = (crossing_ps.at(plane, tap, output, window, direction) - mean) * 1e-12;
                        if (!(std::fabs(value) < 0.5 * kUnitInterval))
                            throw std::runtime_error("a serializer crossing lies half a UI or more from the mean of all");
                        timing.set(plane, tap, output, window, direction, value);
                    }
    return timing;
}

int window_of_slot(long slot) { return int((((slot + 1) % kWindows) + kWindows) % kWindows); }

namespace {

// Step response of a main-cursor response cut at its record, a symbol held
// from time 0 on. Past the record it repeats its last UI.
std::vector<double> settled_step(const std::vector<double>& main, std::size_t samples) {
    std::vector<double> step(samples, 0.0);
    for (long n = 0; n < long(samples); ++n)
        step[std::size_t(n)] = (n >= kUi ? step[std::size_t(n - kUi)] : 0.0) + at(main, n);
    return step;
}

// Catmull-Rom between samples, 0 before the first and held after the last.
double cubic_at(const std::vector<double>& g, double index) {
    const long whole = long(std::floor(index));
    const double t   = index - double(whole);
    const long last  = long(g.size()) - 1;
    const auto value = [&](long i) { return i < 0 ? 0.0 : g[std::size_t(std::min(i, last))]; };
    const double p0 = value(whole - 1), p1 = value(whole), p2 = value(whole + 1), p3 = value(whole + 2);
    return p1 + 0.5 * t * (p2 - p0 + t * (2.0 * p0 - 5.0 * p1 + 4.0 * p2 - p3 + t * (3.0 * (p1 - p2) + p3 - p0)));
}

// Weight of each tap stream of a group, index 0 pre, 1 main, 2 post.
std::array<double, 3> tap_weights(const FirSetting& setting) {
    return {-double(setting.pre) / kTwentieths, double(setting.main()) / kTwentieths,
            -double(setting.post) / kTwentieths};
}

// Symbol that a tap stream sends in the main stream's slot.
long tap_symbol(int tap, long slot) { return slot + (tap == 0 ? 1 : tap == 2 ? -1 : 0); }

}  // namespace

std::vector<double> far_end_wave(const LinkPulses& pulses, const FirSetting& msb, const FirSetting& lsb,
                                 const std::vector<Symbol>& symbols, std::size_t samples,
                                 const SerializerTiming& timing) {
    if (symbols.empty())
        throw std::invalid_argument("no symbol to send");
    const long count = long(symbols.size());
    const long cycle = count % 8 == 0 ? 8 : 1;
    const auto level = [&](long k) {
        if (k < 0)
            return 0;
        if (k < count)
            return symbols[std::size_t(k)].level;
        return symbols[std::size_t(count - cycle + (k - count) % cycle)].level;
    };

    std::vector<double> wave(samples, 0.0);
    if (timing.zero()) {
        const auto g_msb  = fir_pulse(pulses.msb, msb);
        const auto g_lsb  = fir_pulse(pulses.lsb, lsb);
        const long length = long(std::max(g_msb.size(), g_lsb.size()));
        const long first  = -(length / kUi) - 2;
        const long last   = long(samples) / kUi + 2;
        for (long k = first; k <= last; ++k) {
            const int l       = level(k);
            const double a_m  = double(l >> 1) - 0.5;
            const double a_l  = double(l & 1) - 0.5;
            const long origin = kUi * k - kUi;
            const long start  = std::max(0L, origin);
            const long stop   = std::min(long(samples), origin + length);
            for (long n = start; n < stop; ++n)
                wave[std::size_t(n)] += a_m * at(g_msb, n - origin) + a_l * at(g_lsb, n - origin);
        }
        return wave;
    }

    // Each tap stream steps at every change of its bit, half at the q
    // output's crossing and half at the qb output's, which moves the other
    // way. The level-0 background starts one record before time 0, so it has
    // settled by then.
    const long record = long(std::max(pulses.msb.size(), pulses.lsb.size()));
    const long first  = -(record / kUi) - 3;
    const long last   = long(samples) / kUi + 2;
    const double dt   = kUnitInterval / kSamplesPerUi;
    for (int plane = 0; plane < 2; ++plane) {
        const auto step    = settled_step(plane == 0 ? pulses.msb : pulses.lsb, samples + std::size_t(record + 8 * kUi));
        const auto weights = tap_weights(plane == 0 ? msb : lsb);
        const int bit      = plane == 0 ? 1 : 0;
        for (int tap = 0; tap < 3; ++tap) {
            if (weights[std::size_t(tap)] == 0.0)
                continue;
            const auto value = [&](long slot) { return double((level(tap_symbol(tap, slot)) >> bit) & 1) - 0.5; };
            for (long slot = first; slot <= last; ++slot) {
                const double change = value(slot) - (slot > first ? value(slot - 1) : 0.0);
                if (change == 0.0)
                    continue;
                const int rising = change > 0.0 ? 1 : 0;
                for (int output = 0; output < 2; ++output) {
                    const double offset = timing.at(plane, tap, output, window_of_slot(slot), output ? 1 - rising : rising);
                    const double origin = double(kUi * slot) + offset / dt;
                    const double height = 0.5 * weights[std::size_t(tap)] * change;
                    for (long n = std::max(0L, long(std::ceil(origin))); n < long(samples); ++n)
                        wave[std::size_t(n)] += height * cubic_at(step, double(n) - origin);
                }
            }
        }
    }
    return wave;
}

// ------------------------------------------------------------------------------
// Lane eye
// ------------------------------------------------------------------------------

ModelEye lane_eye(const LinkPulses& pulses, const FirSetting& setting, const std::vector<Symbol>& symbols,
                  const LaneConvention& lane) {
    const auto levels = levels_of(symbols);
    const auto wave   = far_end_wave(pulses, setting, setting, symbols, lane.samples, lane.timing);
    ModelEye result;
    result.setting   = setting;
    result.alignment = align_levels(wave, kSamplesPerUi, levels, lane.skip,
                                    std::lround(lane.max_latency_ui * kSamplesPerUi), lane.min_symbols);
    if (result.alignment.span.count() < lane.min_symbols)
        throw std::runtime_error("only " + std::to_string(result.alignment.span.count()) +
                                 " symbols fall inside the model's record at the latency found");
    const SampledWave sampled{wave, kSamplesPerUi, result.alignment.offset};
    result.eye       = measure_eye(sampled, levels, result.alignment.span);
    result.decisions = slice_and_compare(sampled, result.eye.phase, symbols, result.alignment.span);
    return result;
}

// ------------------------------------------------------------------------------
// Periodic traffic and FIR choice
// ------------------------------------------------------------------------------

std::vector<Symbol> prbs15_period() {
    Prbs prbs(15);
    return prbs_symbols(prbs, prbs.period());
}

std::vector<Symbol> prbs15_mode_period(DataMode mode) {
    Prbs prbs(15);
    const std::size_t bits = mode == DataMode::nrz ? prbs.period() : 2 * std::size_t(prbs.period());
    std::vector<int> stream = prbs.bits(bits);
    std::vector<Symbol> symbols = mode_symbols(stream, mode);
    if (precoded(mode) && symbols.back().level != 0) {
        const std::vector<Symbol> second = mode_symbols(stream, mode, symbols.back().level);
        symbols.insert(symbols.end(), second.begin(), second.end());
    }
    return symbols;
}

PeriodicLink::PeriodicLink(const LinkPulses& pulses, const std::vector<Symbol>& period,
                           const SerializerTiming& timing, Signalling signalling)
    : pulses_(pulses), timed_(!timing.zero()), signalling_(signalling) {
    if (period.empty())
        throw std::invalid_argument("no symbol to send");
    if (signalling == Signalling::nrz)
        for (const auto& symbol : period)
            if (symbol.level != 0 && symbol.level != 3)
                throw std::invalid_argument("an NRZ period holds level " + std::to_string(symbol.level));
    if (pulses.msb.empty() || pulses.lsb.empty())
        throw std::invalid_argument("a group has no pulse response");
    const int runs = timed_ ? kWindows : 1;
    for (int run = 0; run < runs; ++run)
        for (const auto& symbol : period)
            levels_.push_back(symbol.level);
    const long count   = long(levels_.size());
    const long samples = count * kUi;
    const double dt    = kUnitInterval / kSamplesPerUi;

    for (int plane = 0; plane < 2; ++plane) {
        const auto& main  = plane == 0 ? pulses.msb : pulses.lsb;
        const long record = long(main.size());
        const long reach  = record + 2 * kUi;
        const auto step   = settled_step(main, std::size_t(reach + 4 * kUi));
        std::array<double, kSamplesPerUi> settled{};
        for (long phase = 0; phase < kUi; ++phase)
            settled[std::size_t(phase)] = step[std::size_t(reach + phase - reach % kUi)];
        const int bit = plane == 0 ? 1 : 0;

        for (int tap = 0; tap < 3; ++tap) {
            // Untimed, the pre-cursor and post-cursor streams are the main
            // stream a UI early and late.
            if (!timed_ && tap != 1)
                continue;
            const auto value = [&](long slot) {
                const long k = ((tap_symbol(tap, slot) % count) + count) % count;
                return double((levels_[std::size_t(k)] >> bit) & 1) - 0.5;
            };

            // Each step, less its settled value, from its first sample on, its
            // class being its output, window and direction. Past the record a
            // step has settled, and an offset leaves only the settled value's
            // small change across the UI, which is dropped.
            struct Shape {
                long start;
                std::vector<double> rest;
            };
            std::vector<Shape> shapes(2 * kWindows * 2);
            for (int output = 0; output < 2; ++output)
                for (int window = 0; window < kWindows; ++window)
                    for (int direction = 0; direction < 2; ++direction) {
                        const double offset = timing.at(plane, tap, output, window, direction) / dt;
                        Shape& shape        = shapes[std::size_t((output * kWindows + window) * 2 + direction)];
                        shape.start         = long(std::ceil(offset));
                        shape.rest.resize(std::size_t(reach));
                        for (long m = 0; m < reach; ++m)
                            shape.rest[std::size_t(m)] =
                                cubic_at(step, double(shape.start + m) - offset) -
                                settled[std::size_t(((shape.start + m) % kUi + kUi) % kUi)];
                    }

            std::vector<double> wave(std::size_t(samples), 0.0), changes(std::size_t(samples), 0.0);
            const auto wrap = [&](long n) { return ((n % samples) + samples) % samples; };
            for (long slot = 0; slot < count; ++slot) {
                const double change = value(slot) - value(slot - 1);
                if (change == 0.0)
                    continue;
                const int rising = change > 0.0 ? 1 : 0;
                for (int output = 0; output < (timed_ ? 2 : 1); ++output) {
                    const int direction = output ? 1 - rising : rising;
                    const Shape& shape  = shapes[std::size_t((output * kWindows + window_of_slot(slot)) * 2 + direction)];
                    const double height = timed_ ? 0.5 * change : change;
                    const long start    = wrap(slot * kUi + shape.start);
                    changes[std::size_t(start)] += height;
                    for (long m = 0, n = start; m < reach;) {
                        const long run = std::min(reach - m, samples - n);
                        double* target = wave.data() + n;
                        const double* source = shape.rest.data() + m;
                        for (long i = 0; i < run; ++i)
                            target[i] += height * source[i];
                        m += run;
                        n = 0;
                    }
                }
            }

            // The settled part follows the stream's drive, which reads the
            // slot's own value mid-slot, where no step of an offset below half
            // a UI has yet come or still lingers.
            double drive = 0.0;
            for (long n = 0; n <= kUi / 2; ++n)
                drive += changes[std::size_t(n)];
            drive = value(0) - drive;
            auto& stored = streams_[std::size_t(plane * 3 + tap)];
            stored.resize(std::size_t(samples));
            for (long n = 0; n < samples; ++n) {
                drive += changes[std::size_t(n)];
                stored[std::size_t(n)] = float(wave[std::size_t(n)] + settled[std::size_t(n % kUi)] * drive);
            }
        }
    }
}

const std::vector<float>& PeriodicLink::stream(int plane, int tap, long& shift) const {
    shift = 0;
    if (!timed_ && tap != 1) {
        shift = tap == 0 ? kUi : -kUi;
        tap   = 1;
    }
    return streams_[std::size_t(plane * 3 + tap)];
}

std::vector<double> PeriodicLink::wave(const FirSetting& setting, long first, std::size_t count) const {
    std::vector<double> samples(count);
    wave(setting, first, samples);
    return samples;
}

void PeriodicLink::wave(const FirSetting& setting, long first, std::vector<double>& samples) const {
    const long period  = long(levels_.size()) * kUi;
    const auto weights = tap_weights(setting);
    std::vector<const float*> streams;
    std::vector<double> weight;
    std::vector<long> next;
    for (int plane = 0; plane < 2; ++plane)
        for (int tap = 0; tap < 3; ++tap) {
            if (weights[std::size_t(tap)] == 0.0)
                continue;
            long shift = 0;
            streams.push_back(stream(plane, tap, shift).data());
            weight.push_back(weights[std::size_t(tap)]);
            next.push_back((((first + shift) % period) + period) % period);
        }

    // in short runs that no stream wraps inside, summed while in cache
    for (std::size_t i = 0; i < samples.size();) {
        std::size_t run = std::min(samples.size() - i, std::size_t(2048));
        for (const long n : next)
            run = std::min(run, std::size_t(period - n));
        double* target = samples.data() + i;
        for (std::size_t j = 0; j < run; ++j)
            target[j] = 0.0;
        for (std::size_t s = 0; s < streams.size(); ++s) {
            const float* source = streams[s] + next[s];
            const double w      = weight[s];
            for (std::size_t j = 0; j < run; ++j)
                target[j] += w * double(source[j]);
            next[s] = (next[s] + long(run)) % period;
        }
        i += run;
    }
}

long PeriodicLink::peak(const FirSetting& setting) const {
    const auto g_msb = fir_pulse(pulses_.msb, setting);
    const auto g_lsb = fir_pulse(pulses_.lsb, setting);
    long best        = 0;
    for (long i = 1; i < long(std::max(g_msb.size(), g_lsb.size())); ++i)
        if (at(g_msb, i) + at(g_lsb, i) > at(g_msb, best) + at(g_lsb, best))
            best = i;
    return best - kUi;
}

namespace {

// Eye in the window centred on the main cursor's peak, and the wave from
// half a UI before that window to half a UI after the period.
PeriodicEye peak_window_eye(const PeriodicLink& link, const FirSetting& setting, std::vector<double>& wave) {
    const long half = kUi / 2;
    PeriodicEye result;
    result.setting = setting;
    result.window  = link.peak(setting) - half;
    wave.resize(link.symbols() * std::size_t(kUi) + std::size_t(kUi));
    link.wave(setting, result.window - half, wave);
    result.eye     = measure_eye({wave, kSamplesPerUi, half}, link.levels(), {0, link.symbols()}, link.signalling());
    return result;
}

}  // namespace

PeriodicEye periodic_eye(const PeriodicLink& link, const FirSetting& setting) {
    const long half = kUi / 2;
    std::vector<double> wave;
    const PeriodicEye first = peak_window_eye(link, setting, wave);
    PeriodicEye result      = first;
    result.window           = first.window - half + first.eye.phase;
    result.eye = measure_eye_at({wave, kSamplesPerUi, first.eye.phase}, link.levels(), {0, link.symbols()}, int(half),
                                link.signalling());
    return result;
}

FirChoice choose_fir(const PeriodicLink& link) {
    FirChoice choice;
    std::vector<double> wave;
    for (const auto& setting : fir_settings())
        choice.tried.push_back(peak_window_eye(link, setting, wave));

    // The height does not depend on the window, the width may, so the
    // settings tied on height are measured again centred on their phase.
    const double tie = 1e-6;
    double highest   = -std::numeric_limits<double>::infinity();
    for (const auto& tried : choice.tried)
        highest = std::max(highest, tried.eye.height_min);
    bool found = false;
    for (const auto& tried : choice.tried) {
        if (tried.eye.height_min < highest - tie)
            continue;
        const PeriodicEye centred = periodic_eye(link, tried.setting);
        if (!found || centred.eye.height_min > choice.best.eye.height_min + tie ||
            (centred.eye.height_min > choice.best.eye.height_min - tie &&
             centred.eye.width_min_ui > choice.best.eye.width_min_ui))
            choice.best = centred;
        found = true;
    }
    return choice;
}

// ------------------------------------------------------------------------------
// Model against the lane
// ------------------------------------------------------------------------------

LaneComparison compare_with_lane(const LinkPulses& pulses, const FirSetting& msb, const FirSetting& lsb,
                                 const std::vector<Symbol>& symbols, const LaneConvention& lane,
                                 const Alignment& lane_alignment, int lane_phase) {
    const auto levels = levels_of(symbols);
    const auto wave   = far_end_wave(pulses, msb, lsb, symbols, lane.samples, lane.timing);

    // at the lane's alignment and phase
    LaneComparison comparison;
    const SampledWave at_lane{wave, kSamplesPerUi, lane_alignment.offset};
    comparison.at_lane   = measure_eye_at(at_lane, levels, lane_alignment.span, lane_phase);
    comparison.decisions = slice_and_compare(at_lane, lane_phase, symbols, lane_alignment.span);

    // the model's own
    comparison.own_alignment = align_levels(wave, kSamplesPerUi, levels, lane.skip,
                                            std::lround(lane.max_latency_ui * kSamplesPerUi), lane.min_symbols);
    if (comparison.own_alignment.span.count() < lane.min_symbols)
        throw std::runtime_error("only " + std::to_string(comparison.own_alignment.span.count()) +
                                 " symbols fall inside the model's record at the latency found");
    comparison.own = measure_eye({wave, kSamplesPerUi, comparison.own_alignment.offset}, levels,
                                 comparison.own_alignment.span);
    return comparison;
}

double eye_error_pct(double model_height, double lane_height) {
    if (!std::isfinite(model_height) || !std::isfinite(lane_height))
        throw std::invalid_argument("eye height is not a finite number");
    if (!(lane_height > 0.0))
        throw std::invalid_argument("the lane's eye is closed (" + std::to_string(lane_height * 1e3) +
                                    " mV), so the model's error against it has no meaning");
    return std::fabs(model_height - lane_height) / lane_height * 100.0;
}

// ------------------------------------------------------------------------------
// Error rate
// ------------------------------------------------------------------------------

double log10_tail(double x) {
    if (x < 30.0)
        return std::log10(0.5 * std::erfc(x / std::sqrt(2.0)));
    // asymptotic series, relative error below 1e-6 here
    const double ln = -0.5 * x * x - std::log(x * std::sqrt(2.0 * M_PI)) + std::log1p(-1.0 / (x * x) + 3.0 / std::pow(x, 4));
    return ln / std::log(10.0);
}

namespace {

void check_noise(double noise_rms, double jitter_rms) {
    if (!(noise_rms > 0.0) || !(jitter_rms >= 0.0) || !std::isfinite(noise_rms) || !std::isfinite(jitter_rms))
        throw std::invalid_argument("noise must be positive and jitter not negative");
}

double ln_tail(double x) { return log10_tail(x) * std::log(10.0); }

// Q(x) <= exp(-x^2 / 2) / 2 for x >= 0.
double ln_tail_bound(double x) { return x <= 0.0 ? 0.0 : -0.5 * x * x - std::log(2.0); }

// Error estimate on a periodic wave, sample n at n samples after symbol 0's
// launch. The jitter average runs over +-12 sigma on the wave's Catmull-Rom
// interpolation, a cubic in each sample interval. Each interval is cut into
// pieces no longer than twice the width of the integrand there, a Gaussian of
// 1 / sqrt(1 / sigma^2 + slope^2 / noise^2) where the margin is linear, and
// each piece takes four Gauss-Legendre points, within 1e-4 in log10 of pieces
// half as long. A tail or an interval bounded far below the largest one found
// is left out.
class RateEstimator {
public:
    RateEstimator(const std::vector<double>& wave, const std::vector<int>& levels, double noise_rms,
                  double jitter_rms, Signalling signalling);

    std::array<double, 3> thresholds(long sample) const;
    double log10_ber(long sample, const std::array<double, 3>& threshold, double* worst_margin) const;

private:
    struct Point {
        double t;       // within the sample interval, 0 to 1
        double weight;  // of the Gaussian
    };
    struct Tail {
        long symbol;
        int upper;
        double bound;
    };

    static constexpr int kMostPieces = 64;

    void gather(long sample, long symbol, std::vector<double>& local) const;
    double margin(double value, int level, int upper, const std::array<double, 3>& threshold) const;
    double interval_bound(const std::vector<double>& local, long interval, int level, int upper,
                          const std::array<double, 3>& threshold) const;
    const std::vector<Point>& points(long interval, int pieces) const;
    double ln_exact(const std::vector<double>& local, int level, int upper, const std::array<double, 3>& threshold,
                    double cutoff) const;

    const std::vector<double>& wave_;
    const std::vector<int>& levels_;
    Signalling signalling_;
    double noise_;
    double jitter_  = 0.0;
    long reach_     = 0;  // samples gathered either side
    long intervals_ = 0;  // sample intervals either side
    std::vector<double> ln_mass_;  // Gaussian mass of each sample interval
    mutable std::vector<std::vector<std::vector<Point>>> points_;  // by interval and pieces, as needed
};

RateEstimator::RateEstimator(const std::vector<double>& wave, const std::vector<int>& levels, double noise_rms,
                             double jitter_rms, Signalling signalling)
    : wave_(wave), levels_(levels), signalling_(signalling), noise_(noise_rms), jitter_(jitter_rms) {
    check_noise(noise_rms, jitter_rms);
    if (wave.size() != levels.size() * std::size_t(kUi) || levels.empty())
        throw std::invalid_argument("the periodic wave does not hold one UI a symbol");
    std::array<std::size_t, 4> count{};
    for (const int level : levels) {
        if (level < 0 || level > 3)
            throw std::invalid_argument("PAM4 level " + std::to_string(level) + " is outside 0 to 3");
        ++count[std::size_t(level)];
    }
    const bool nrz = signalling == Signalling::nrz;
    for (std::size_t level = 0; level < 4; ++level) {
        const bool used = !nrz || level == 0 || level == 3;
        if (used && count[level] == 0)
            throw std::runtime_error("level group " + std::to_string(level) + " has no symbol in the period");
        if (!used && count[level] != 0)
            throw std::invalid_argument("an NRZ period holds level " + std::to_string(level));
    }

    reach_ = 2;
    if (jitter_rms == 0.0)
        return;
    const double dt    = kUnitInterval / kSamplesPerUi;
    const double range = 12.0 * jitter_rms;
    intervals_         = long(std::ceil(range / dt));
    reach_             = intervals_ + 3;
    for (long j = -intervals_; j < intervals_; ++j) {
        const double low  = std::max(double(j) * dt, -range) / jitter_rms;
        const double high = std::min(double(j + 1) * dt, range) / jitter_rms;
        // the mass of a far interval as the difference of the nearer tails
        const double mass = low >= 0.0 ? 0.5 * (std::erfc(low * M_SQRT1_2) - std::erfc(high * M_SQRT1_2))
                                       : 0.5 * (std::erfc(-high * M_SQRT1_2) - std::erfc(-low * M_SQRT1_2));
        ln_mass_.push_back(mass > 0.0 ? std::log(mass) : -std::numeric_limits<double>::infinity());
    }
    points_.resize(std::size_t(2 * intervals_), std::vector<std::vector<Point>>(kMostPieces + 1));
}

const std::vector<RateEstimator::Point>& RateEstimator::points(long interval, int pieces) const {
    auto& found = points_[std::size_t(interval + intervals_)][std::size_t(pieces)];
    if (!found.empty())
        return found;
    static constexpr double abscissa[4] = {-0.8611363115940526, -0.3399810435848563, 0.3399810435848563,
                                           0.8611363115940526};
    static constexpr double weight[4]   = {0.3478548451374538, 0.6521451548625461, 0.6521451548625461,
                                           0.3478548451374538};
    const double dt    = kUnitInterval / kSamplesPerUi;
    const double range = 12.0 * jitter_;
    const double low   = std::max(double(interval) * dt, -range);
    const double high  = std::min(double(interval + 1) * dt, range);
    const double half  = 0.5 * (high - low) / pieces;
    for (int piece = 0; piece < pieces; ++piece) {
        const double middle = low + (2 * piece + 1) * half;
        for (int g = 0; g < 4; ++g) {
            const double tau = middle + half * abscissa[g];
            const double x   = tau / jitter_;
            found.push_back({tau / dt - double(interval),
                             half * weight[g] / jitter_ * std::exp(-0.5 * x * x) / std::sqrt(2.0 * M_PI)});
        }
    }
    return found;
}

std::array<double, 3> RateEstimator::thresholds(long sample) const {
    const long samples = long(wave_.size());
    std::array<double, 4> mean{};
    std::array<long, 4> count{};
    for (std::size_t k = 0; k < levels_.size(); ++k) {
        const long n = (((long(k) * kUi + sample) % samples) + samples) % samples;
        mean[std::size_t(levels_[k])] += wave_[std::size_t(n)];
        ++count[std::size_t(levels_[k])];
    }
    std::array<double, 3> threshold{};
    for (std::size_t e = 0; e < 3; ++e)
        threshold[e] = signalling_ == Signalling::nrz
                           ? 0.5 * (mean[0] / double(count[0]) + mean[3] / double(count[3]))
                           : 0.5 * (mean[e] / double(count[e]) + mean[e + 1] / double(count[e + 1]));
    return threshold;
}

void RateEstimator::gather(long sample, long symbol, std::vector<double>& local) const {
    const long samples = long(wave_.size());
    local.resize(std::size_t(2 * reach_ + 1));
    long n = (((symbol * kUi + sample - reach_) % samples) + samples) % samples;
    for (auto& value : local) {
        value = wave_[std::size_t(n)];
        if (++n == samples)
            n = 0;
    }
}

double RateEstimator::margin(double value, int level, int upper, const std::array<double, 3>& threshold) const {
    return upper ? threshold[std::size_t(level)] - value : value - threshold[std::size_t(level - 1)];
}

// The cubic strays from the chord between its ends by at most 0.074 times the
// sum of the second differences there; 0.1 is taken.
double RateEstimator::interval_bound(const std::vector<double>& local, long interval, int level, int upper,
                                     const std::array<double, 3>& threshold) const {
    const std::size_t i = std::size_t(interval + reach_);
    const double low    = std::min(margin(local[i], level, upper, threshold), margin(local[i + 1], level, upper, threshold));
    const double bend   = std::fabs(local[i - 1] - 2 * local[i] + local[i + 1]) +
                        std::fabs(local[i] - 2 * local[i + 1] + local[i + 2]);
    return ln_mass_[std::size_t(interval + intervals_)] + ln_tail_bound((low - 0.1 * bend) / noise_);
}

double RateEstimator::ln_exact(const std::vector<double>& local, int level, int upper,
                               const std::array<double, 3>& threshold, double cutoff) const {
    const double none = -std::numeric_limits<double>::infinity();
    if (intervals_ == 0)
        return ln_tail(margin(local[std::size_t(reach_)], level, upper, threshold) / noise_);

    // Intervals bounded 1e-17 below the largest, or below the cutoff, add
    // nothing that shows.
    std::vector<double> bound(std::size_t(2 * intervals_));
    double top = none;
    for (long j = -intervals_; j < intervals_; ++j) {
        bound[std::size_t(j + intervals_)] = interval_bound(local, j, level, upper, threshold);
        top                                = std::max(top, bound[std::size_t(j + intervals_)]);
    }
    const double skip = std::max(cutoff - std::log(double(bound.size())), top - 40.0);

    // The sum runs in natural numbers while it stays far from underflow,
    // where Q is 1 below -8.5 and underflows above 37.5.
    const bool natural = top > -600.0;
    const double dt    = kUnitInterval / kSamplesPerUi;
    double sum = 0.0, total = none;
    for (long j = -intervals_; j < intervals_; ++j) {
        if (bound[std::size_t(j + intervals_)] < skip)
            continue;
        const std::size_t i = std::size_t(j + reach_);
        const double p0 = local[i - 1], p1 = local[i], p2 = local[i + 1], p3 = local[i + 2];
        const double c1 = 0.5 * (p2 - p0), c2 = 0.5 * (2 * p0 - 5 * p1 + 4 * p2 - p3), c3 = 0.5 * (3 * (p1 - p2) + p3 - p0);
        const double slope = (std::fabs(c1) + 2 * std::fabs(c2) + 3 * std::fabs(c3)) / dt;
        const double width = 1.0 / std::sqrt(1.0 / (jitter_ * jitter_) + slope * slope / (noise_ * noise_));
        const int pieces   = int(std::min(double(kMostPieces), std::ceil(dt / (2.0 * width))));
        for (const Point& point : points(j, pieces)) {
            const double t = point.t;
            const double x = margin(p1 + t * (c1 + t * (c2 + t * c3)), level, upper, threshold) / noise_;
            if (!natural)
                total = log_add(total, std::log(point.weight) + ln_tail(x));
            else if (x < -8.5)
                sum += point.weight;
            else if (x < 37.5)
                sum += point.weight * 0.5 * std::erfc(x * M_SQRT1_2);
        }
    }
    if (natural)
        return sum > 0.0 ? std::log(sum) : none;
    return total;
}

double RateEstimator::log10_ber(long sample, const std::array<double, 3>& threshold, double* worst_margin) const {
    const double none = -std::numeric_limits<double>::infinity();
    const long count  = long(levels_.size());
    std::vector<double> local;
    std::vector<Tail> tails;
    double worst = std::numeric_limits<double>::infinity();

    // bound of every tail from the samples around the sampling instant
    for (long k = 0; k < count; ++k) {
        gather(sample, k, local);
        const int level = levels_[std::size_t(k)];
        for (int upper = 0; upper < 2; ++upper) {
            if ((upper == 0 && level == 0) || (upper == 1 && level == 3))
                continue;
            worst       = std::min(worst, margin(local[std::size_t(reach_)], level, upper, threshold));
            double bound = none;
            if (intervals_ == 0) {
                bound = ln_tail_bound(margin(local[std::size_t(reach_)], level, upper, threshold) / noise_);
            } else {
                for (long j = -intervals_; j < intervals_; ++j)
                    bound = std::max(bound, interval_bound(local, j, level, upper, threshold));
                bound += std::log(double(2 * intervals_));
            }
            tails.push_back({k, upper, bound});
        }
    }
    if (worst_margin)
        *worst_margin = worst;

    // The largest bound's tail in full, then every tail that may add more
    // than 1e-17 of it.
    const auto largest = std::max_element(tails.begin(), tails.end(),
                                          [](const Tail& a, const Tail& b) { return a.bound < b.bound; });
    gather(sample, largest->symbol, local);
    double total        = ln_exact(local, levels_[std::size_t(largest->symbol)], largest->upper, threshold, none);
    const double cutoff = total - 40.0 - std::log(double(tails.size()));
    for (auto tail = tails.begin(); tail != tails.end(); ++tail) {
        if (tail == largest || tail->bound < cutoff)
            continue;
        gather(sample, tail->symbol, local);
        total = log_add(total, ln_exact(local, levels_[std::size_t(tail->symbol)], tail->upper, threshold, cutoff));
    }
    const double bits = signalling_ == Signalling::nrz ? double(count) : 2.0 * double(count);
    return (total - std::log(bits)) / std::log(10.0);
}

}  // namespace

ErrorRate estimate_error_rate(const PeriodicLink& link, const FirSetting& setting, long sample, double noise_rms,
                              double jitter_rms) {
    check_noise(noise_rms, jitter_rms);
    const auto wave = link.wave(setting, 0, link.symbols() * std::size_t(kUi));
    const RateEstimator estimator(wave, link.levels(), noise_rms, jitter_rms, link.signalling());
    ErrorRate rate;
    rate.noise_rms  = noise_rms;
    rate.jitter_rms = jitter_rms;
    rate.symbols    = link.symbols();
    rate.threshold  = estimator.thresholds(sample);
    rate.log10_ber  = estimator.log10_ber(sample, rate.threshold, &rate.worst_margin);
    return rate;
}

Bathtub estimate_bathtub(const PeriodicLink& link, const FirSetting& setting, long sample, double noise_rms,
                         double jitter_rms, double slicer_span, int slicer_steps) {
    check_noise(noise_rms, jitter_rms);
    if (!(slicer_span > 0.0) || slicer_steps < 1)
        throw std::invalid_argument("the slicer span must be positive and hold at least one step");
    const auto wave = link.wave(setting, 0, link.symbols() * std::size_t(kUi));
    const RateEstimator estimator(wave, link.levels(), noise_rms, jitter_rms, link.signalling());

    Bathtub bathtub;
    bathtub.centre.noise_rms  = noise_rms;
    bathtub.centre.jitter_rms = jitter_rms;
    bathtub.centre.symbols    = link.symbols();
    bathtub.centre.threshold  = estimator.thresholds(sample);
    bathtub.centre.log10_ber  = estimator.log10_ber(sample, bathtub.centre.threshold, &bathtub.centre.worst_margin);

    // phase, thresholds held at the sampling phase's as a receiver holds them
    const long half = kUi / 2;
    for (long offset = -half; offset <= half; ++offset)
        bathtub.phase.push_back({double(offset) / double(kUi),
                                 estimator.log10_ber(sample + offset, bathtub.centre.threshold, nullptr)});

    // every threshold moved by the same offset at the sampling phase
    for (int step = -slicer_steps; step <= slicer_steps; ++step) {
        const double offset = slicer_span * double(step) / double(slicer_steps);
        std::array<double, 3> moved = bathtub.centre.threshold;
        for (auto& threshold : moved)
            threshold += offset;
        bathtub.slicer.push_back({offset, estimator.log10_ber(sample, moved, nullptr)});
    }
    return bathtub;
}

double bathtub_width(const std::vector<BathtubPoint>& points, double log10_limit) {
    if (points.size() < 2)
        throw std::invalid_argument("a bathtub needs at least two points");
    std::size_t centre = 0;
    for (std::size_t i = 1; i < points.size(); ++i)
        if (std::fabs(points[i].offset) < std::fabs(points[centre].offset))
            centre = i;
    if (!(points[centre].log10_ber <= log10_limit))
        return 0.0;
    std::size_t low = centre, high = centre;
    while (low > 0 && points[low - 1].log10_ber <= log10_limit)
        --low;
    while (high + 1 < points.size() && points[high + 1].log10_ber <= log10_limit)
        ++high;
    const double step = (points.back().offset - points.front().offset) / double(points.size() - 1);
    return points[high].offset - points[low].offset + step;
}

// ------------------------------------------------------------------------------
// Slicer of the far-end stream
// ------------------------------------------------------------------------------

FarEndSlicer::FarEndSlicer(const LinkPulses& pulses, long sample, const std::array<double, 3>& threshold)
    : pulses_(pulses), sample_(sample), threshold_(threshold), first_(first_cursor(sample)) {}

std::vector<double> FarEndSlicer::cursors(const std::vector<double>& main, const FirSetting& setting) const {
    return group_cursors(fir_pulse(main, setting), sample_, first_);
}

void FarEndSlicer::set_selects(unsigned msel, unsigned lsel) {
    if (msel == msel_ && lsel == lsel_)
        return;
    msel_ = msel;
    lsel_ = lsel;
    msb_  = cursors(pulses_.msb, setting_of(msel));
    lsb_  = cursors(pulses_.lsb, setting_of(lsel));

    // each level's cursors summed once, the four levels of a cursor side by side
    const std::size_t length = std::max(msb_.size(), lsb_.size());
    level_cursors_.assign(4 * length, 0.0);
    for (std::size_t i = 0; i < length; ++i)
        for (int level = 0; level < 4; ++level)
            level_cursors_[4 * i + std::size_t(level)] =
                (double(level >> 1) - 0.5) * (i < msb_.size() ? msb_[i] : 0.0) +
                (double(level & 1) - 0.5) * (i < lsb_.size() ? lsb_[i] : 0.0);
}

void FarEndSlicer::push(int level) {
    if (level < 0 || level > 3)
        throw std::invalid_argument("PAM4 level " + std::to_string(level) + " is outside 0 to 3");
    sent_.push_back(level);
}

// Symbols older than every cursor are dropped in blocks, so that a long run
// keeps a bounded history.
bool FarEndSlicer::pop(int& level) {
    if (msb_.empty())
        throw std::logic_error("slicer has no selects yet");
    const long k = long(decided_);
    if (k - first_ >= dropped_ + long(sent_.size()))
        return false;
    const long length = long(level_cursors_.size() / 4);
    const long newest = k - first_;
    const long sent   = std::min(length, newest + 1);
    const int* last   = sent_.data() + (newest - dropped_);
    const double* sum = level_cursors_.data();
    // Four partial sums, because one chain of adds waits on each add.
    double part[4] = {0.0, 0.0, 0.0, 0.0};
    long i         = 0;
    for (; i + 4 <= sent; i += 4) {
        part[0] += sum[4 * i + last[-i]];
        part[1] += sum[4 * i + 4 + last[-i - 1]];
        part[2] += sum[4 * i + 8 + last[-i - 2]];
        part[3] += sum[4 * i + 12 + last[-i - 3]];
    }
    for (; i < sent; ++i)
        part[0] += sum[4 * i + last[-i]];
    for (; i < length; ++i)
        part[1] += sum[4 * i];
    const double v = (part[0] + part[1]) + (part[2] + part[3]);
    level = 0;
    for (double threshold : threshold_)
        level += v > threshold ? 1 : 0;
    ++decided_;

    const long oldest = k + 1 - first_ - long(kHistoryKept);
    if (oldest - dropped_ >= long(kHistoryKept)) {
        sent_.erase(sent_.begin(), sent_.begin() + (oldest - dropped_));
        dropped_ = oldest;
    }
    return true;
}

}  // namespace lufrel

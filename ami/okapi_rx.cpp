// ---------------------------------------------------------------------------
// okapi_rx.cpp  IBIS-AMI receive model with front end, slicers and CDR
// ---------------------------------------------------------------------------
#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace {

const char *const ROOT_NAME = "okapi_rx";
const int PHASES = 8;
const double EIGHTH = 0.125;
const double TWO_PI = 6.283185307179586;
const double FULL_RATE = 2e9;
const double HALF_RATE = 1e9;
const double RATE_TOLERANCE = 0.01;

struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// ---------------------------------------------------------------------------
// Parameter string
// ---------------------------------------------------------------------------

struct Node {
    std::string name;
    std::vector<std::string> atoms;
    std::vector<Node> children;
};

class Parser {
  public:
    explicit Parser(const std::string &text) : text_(text) {}

    Node root() {
        skip();
        Node node = list();
        skip();
        if (position_ != text_.size())
            throw ModelError("parameter string: text after the closing parenthesis");
        return node;
    }

  private:
    bool space() const { return std::isspace(static_cast<unsigned char>(text_[position_])); }

    void skip() {
        while (position_ < text_.size() && space())
            ++position_;
    }

    std::string atom() {
        skip();
        if (position_ >= text_.size())
            throw ModelError("parameter string: unbalanced parentheses");
        if (text_[position_] == '"') {
            size_t end = text_.find('"', position_ + 1);
            if (end == std::string::npos)
                throw ModelError("parameter string: unterminated quoted string");
            std::string out = text_.substr(position_ + 1, end - position_ - 1);
            position_ = end + 1;
            return out;
        }
        size_t start = position_;
        while (position_ < text_.size() && !space() && text_[position_] != '(' && text_[position_] != ')')
            ++position_;
        if (start == position_)
            throw ModelError("parameter string: a name or value is missing");
        return text_.substr(start, position_ - start);
    }

    Node list() {
        skip();
        if (position_ >= text_.size() || text_[position_] != '(')
            throw ModelError("parameter string: expected an opening parenthesis");
        ++position_;
        Node node;
        node.name = atom();
        while (true) {
            skip();
            if (position_ >= text_.size())
                throw ModelError("parameter string: unbalanced parentheses");
            if (text_[position_] == ')') {
                ++position_;
                return node;
            }
            if (text_[position_] == '(')
                node.children.push_back(list());
            else
                node.atoms.push_back(atom());
        }
    }

    const std::string &text_;
    size_t position_ = 0;
};

bool numeric(const std::string &text) {
    char *end = nullptr;
    std::strtod(text.c_str(), &end);
    return !text.empty() && *end == '\0';
}

// A group holds named parameters. A Table's rows come nested, (name (1 2) (3 4)), or
// flattened, (name 1 2 3 4), and its Labels are skipped.
bool group(const Node &node) {
    if (!node.atoms.empty() || node.children.empty())
        return false;
    for (const auto &child : node.children)
        if (child.name == "Labels" || numeric(child.name))
            return false;
    return true;
}

void gather(const Node &node, std::vector<std::string> &values) {
    for (const auto &atom : node.atoms)
        values.push_back(atom);
    for (const auto &child : node.children) {
        if (child.name == "Labels")
            continue;
        values.push_back(child.name);
        gather(child, values);
    }
}

void collect(const Node &node, std::map<std::string, std::vector<std::string>> &leaves) {
    for (const auto &child : node.children) {
        if (group(child)) {
            collect(child, leaves);
            continue;
        }
        if (child.atoms.empty() && child.children.empty())
            throw ModelError("parameter " + child.name + " has no value");
        if (leaves.count(child.name))
            throw ModelError("parameter " + child.name + " is given twice");
        std::vector<std::string> values;
        gather(child, values);
        leaves[child.name] = values;
    }
}

class Parameters {
  public:
    explicit Parameters(const std::string &text) {
        Node root = Parser(text).root();
        collect(root, leaves_);
    }

    std::vector<double> numbers(const std::string &name) const {
        auto found = leaves_.find(name);
        if (found == leaves_.end())
            throw ModelError("missing parameter " + name);
        std::vector<double> out;
        for (const auto &text : found->second) {
            char *end = nullptr;
            double value = std::strtod(text.c_str(), &end);
            if (text.empty() || *end != '\0' || !std::isfinite(value))
                throw ModelError("parameter " + name + ": '" + text + "' is not a finite number");
            out.push_back(value);
        }
        return out;
    }

    double number(const std::string &name) const {
        auto values = numbers(name);
        if (values.size() != 1)
            throw ModelError("parameter " + name + " must hold one number, not "
                             + std::to_string(values.size()));
        return values[0];
    }

    std::vector<double> list(const std::string &name, size_t count) const {
        auto values = numbers(name);
        if (values.size() != count)
            throw ModelError("parameter " + name + " must hold " + std::to_string(count) + " numbers, not "
                             + std::to_string(values.size()));
        return values;
    }

    double optional(const std::string &name, double fallback) const {
        return leaves_.count(name) ? number(name) : fallback;
    }

  private:
    std::map<std::string, std::vector<std::string>> leaves_;
};

// ---------------------------------------------------------------------------
// Settings
// ---------------------------------------------------------------------------

struct Settings {
    double ctle_dc_gain, ctle_zero, ctle_pole1, ctle_pole2, ctle_delay, ctle_offset;
    double data_rate, mux_delay;
    std::vector<double> phase_delays, slicer_offsets;
    double clkbuf_delay, latency_ui, vote_up, vote_dn, vote_change, random_offset;
    double pump_vote_up, pump_vote_dn, c1, vdd, ring_start;
    std::vector<double> curve_vctrl, curve_f;
};

void require(bool condition, const std::string &message) {
    if (!condition)
        throw ModelError(message);
}

Settings read_settings(const std::string &text) {
    Parameters p(text);
    Settings s;
    s.ctle_dc_gain = p.number("ctle_dc_gain");
    s.ctle_zero = p.number("ctle_zero");
    s.ctle_pole1 = p.number("ctle_pole1");
    s.ctle_pole2 = p.number("ctle_pole2");
    s.ctle_delay = p.number("ctle_delay");
    s.ctle_offset = p.number("ctle_offset");
    s.data_rate = p.number("data_rate");
    s.mux_delay = p.number("mux_delay");
    s.phase_delays = p.list("phase_delays", PHASES);
    s.slicer_offsets = p.list("slicer_offsets", PHASES);
    s.clkbuf_delay = p.number("clkbuf_delay");
    s.latency_ui = p.number("latency_ui");
    s.vote_up = p.number("vote_up");
    s.vote_dn = p.number("vote_dn");
    s.vote_change = p.number("vote_change");
    s.random_offset = p.number("random_offset");
    s.pump_vote_up = p.number("pump_vote_up");
    s.pump_vote_dn = p.number("pump_vote_dn");
    s.c1 = p.number("c1");
    s.vdd = p.number("vdd");
    s.ring_start = p.optional("ring_start", 0.0);

    auto curve = p.numbers("vco_curve");
    require(curve.size() >= 4 && curve.size() % 2 == 0,
            "parameter vco_curve must hold two or more (vctrl, f) pairs");
    for (size_t k = 0; k < curve.size(); k += 2) {
        s.curve_vctrl.push_back(curve[k]);
        s.curve_f.push_back(curve[k + 1]);
    }

    require(s.ctle_dc_gain > 0, "ctle_dc_gain must be positive");
    require(s.ctle_zero > 0 && s.ctle_pole1 > 0 && s.ctle_pole2 > 0,
            "ctle_zero and the poles must be positive");
    require(s.ctle_delay >= 0 && s.ctle_delay <= 1e-9, "ctle_delay must lie between 0 and 1 ns");
    if (s.data_rate != FULL_RATE && s.data_rate != HALF_RATE) {
        char text[120];
        std::snprintf(text, sizeof text, "data_rate must be 2e9 or 1e9 b/s, not %g", s.data_rate);
        throw ModelError(text);
    }
    // a measured delay may come out a few ps negative, as both rates register on vote_clk
    require(s.mux_delay >= -25e-12 && s.mux_delay <= 1e-9,
            "mux_delay must lie between -25 ps and 1 ns");
    for (double delay : s.phase_delays)
        require(delay >= 0, "phase_delays must not be negative");
    require(s.clkbuf_delay > 0, "clkbuf_delay must be positive");
    require(s.latency_ui > 0, "latency_ui must be positive");
    require(std::fabs(s.vote_up) < 0.1 && std::fabs(s.vote_dn) < 0.1
                && std::fabs(s.vote_change) < 0.1,
            "vote terms must be fractions near 1 %");
    require(std::fabs(s.random_offset) <= 0.05, "random_offset must be a small fraction");
    require(s.pump_vote_up >= 0 && s.pump_vote_dn >= 0, "pump currents must not be negative");
    require(s.c1 > 0 && s.vdd > 0, "c1 and vdd must be positive");
    require(s.ring_start >= 0, "ring_start must not be negative");
    for (size_t k = 1; k < s.curve_vctrl.size(); ++k) {
        require(s.curve_vctrl[k] > s.curve_vctrl[k - 1], "vco_curve: vctrl must rise");
        require(s.curve_f[k] > s.curve_f[k - 1], "vco_curve: f must rise");
    }
    require(s.curve_f[0] > 0, "vco_curve: f must be positive");
    return s;
}

// ---------------------------------------------------------------------------
// Front end: K (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), then a delay
// ---------------------------------------------------------------------------

using Matrix = std::array<std::array<double, 4>, 4>;

Matrix multiply(const Matrix &a, const Matrix &b) {
    Matrix out{};
    for (int i = 0; i < 4; ++i)
        for (int k = 0; k < 4; ++k)
            for (int j = 0; j < 4; ++j)
                out[i][j] += a[i][k] * b[k][j];
    return out;
}

Matrix exponential(Matrix m) {
    double norm = 0;
    for (const auto &row : m) {
        double sum = 0;
        for (double x : row)
            sum += std::fabs(x);
        norm = std::max(norm, sum);
    }
    int squarings = norm > 0.5 ? static_cast<int>(std::ceil(std::log2(norm / 0.5))) : 0;
    double scale = std::ldexp(1.0, -squarings);
    for (auto &row : m)
        for (double &x : row)
            x *= scale;

    Matrix result{}, term{};
    for (int i = 0; i < 4; ++i)
        result[i][i] = term[i][i] = 1.0;
    for (int k = 1; k <= 24; ++k) {
        term = multiply(term, m);
        for (auto &row : term)
            for (double &x : row)
                x /= k;
        for (int i = 0; i < 4; ++i)
            for (int j = 0; j < 4; ++j)
                result[i][j] += term[i][j];
    }
    for (int k = 0; k < squarings; ++k)
        result = multiply(result, result);
    return result;
}

// States x1 = a/(s+a) u and x2 = b/(s+b) x1, with the input linear between samples.
struct Transition {
    double phi[2][2];
    double level[2];   // response to the input at the start of the span
    double slope[2];   // response to the input's slope, per second
};

Transition transition(double a, double b, double span) {
    Matrix m{};
    m[0][0] = -a * span;
    m[1][0] = b * span;
    m[1][1] = -b * span;
    m[0][2] = a * span;
    m[2][3] = span;
    Matrix e = exponential(m);
    Transition t;
    for (int i = 0; i < 2; ++i) {
        t.phi[i][0] = e[i][0];
        t.phi[i][1] = e[i][1];
        t.level[i] = e[i][2];
        t.slope[i] = e[i][3];
    }
    return t;
}

class FrontEnd {
  public:
    FrontEnd(const Settings &s, double step, bool offset) : step_(step) {
        double a = TWO_PI * s.ctle_pole1, b = TWO_PI * s.ctle_pole2, z = TWO_PI * s.ctle_zero;
        out_[0] = s.ctle_dc_gain * b / z;
        out_[1] = s.ctle_dc_gain * (1 - b / z);
        offset_ = offset ? s.ctle_offset : 0.0;
        full_ = transition(a, b, step);

        double samples = s.ctle_delay / step;
        whole_ = static_cast<long>(std::floor(samples));
        fraction_ = samples - whole_;
        if (fraction_ < 1e-9)
            fraction_ = 0;
        else
            part_ = transition(a, b, (1 - fraction_) * step);
        history_.resize(whole_ + 2);
    }

    double next(double u) {
        State state;
        if (count_ == 0) {
            state = {u, u, u};
            for (auto &held : history_)
                held = state;
        } else {
            const State &last = history_[head_];
            double slope = (u - last.u) / step_;
            for (int i = 0; i < 2; ++i)
                state.x[i] = full_.phi[i][0] * last.x[0] + full_.phi[i][1] * last.x[1]
                             + full_.level[i] * last.u + full_.slope[i] * slope;
            state.u = u;
        }
        head_ = (head_ + 1) % history_.size();
        history_[head_] = state;
        ++count_;

        double x0, x1;
        if (fraction_ == 0) {
            const State &held = at(whole_);
            x0 = held.x[0];
            x1 = held.x[1];
        } else {
            const State &start = at(whole_ + 1), &end = at(whole_);
            double slope = (end.u - start.u) / step_;
            x0 = part_.phi[0][0] * start.x[0] + part_.phi[0][1] * start.x[1]
                 + part_.level[0] * start.u + part_.slope[0] * slope;
            x1 = part_.phi[1][0] * start.x[0] + part_.phi[1][1] * start.x[1]
                 + part_.level[1] * start.u + part_.slope[1] * slope;
        }
        return out_[0] * x0 + out_[1] * x1 + offset_;
    }

  private:
    struct State {
        double x[2];
        double u;
    };

    const State &at(long back) const {
        size_t size = history_.size();
        return history_[(head_ + size - static_cast<size_t>(back) % size) % size];
    }

    double step_, offset_, fraction_ = 0;
    double out_[2];
    long whole_;
    Transition full_{}, part_{};
    std::vector<State> history_;
    size_t head_ = 0;
    long long count_ = 0;
};

// ---------------------------------------------------------------------------
// Receiver: slicers, Alexander votes and the phase loop of the ring
// ---------------------------------------------------------------------------

// votes of one ring cycle: up, dn and slices whose vote changed from the cycle before
struct Votes {
    int up = 0, dn = 0, changes = 0;
};

class Receiver {
  public:
    Receiver(const Settings &s, double sample_interval, double bit_time)
        : s_(s), dt_(checked_interval(sample_interval, bit_time)), ui_(bit_time),
          half_(half_rate(s, bit_time)), front_(s, sample_interval, true) {
        // The ring runs at 500 MHz at either rate, and the vote latency is counted in its
        // quarter period, the full-rate UI. The bbpd's input multiplexer adds its delay at
        // half rate.
        ring_ui_ = half_ ? 0.5 * ui_ : ui_;
        double period = 4 * ring_ui_;
        double extra = half_ ? s_.mux_delay : 0.0;
        double fraction = 4 * EIGHTH + (s_.latency_ui * ring_ui_ + extra + s_.clkbuf_delay) / period;
        require(fraction > 1, "vote latency is shorter than a ring cycle");
        switch_cycles_ = static_cast<int>(fraction);
        fraction -= switch_cycles_;
        switch_eighth_ = std::min(static_cast<int>(fraction / EIGHTH), 7);
        before_ = fraction - switch_eighth_ * EIGHTH;
        after_ = EIGHTH - before_;
        pump_up_ = s_.pump_vote_up / s_.c1;
        pump_dn_ = s_.pump_vote_dn / s_.c1;

        // The ring starts locked in frequency, at 500 MHz under random votes.
        vctrl_ = start_vctrl(1.0 / (period * (1 + s_.random_offset)));
        base_ = frequency(vctrl_);
        f_ = base_;
        t_ = s_.ring_start;
        pending_.assign(switch_cycles_, Votes{});
        report();
    }

    void impulse(double *matrix, long row_size, long aggressors) const {
        for (long column = 0; column <= aggressors; ++column) {
            FrontEnd filter(s_, dt_, false);
            double *row = matrix + column * row_size;
            for (long k = 0; k < row_size; ++k)
                row[k] = filter.next(row[k]);
        }
    }

    void wave(double *values, long size, double *clock_times) {
        // front end
        for (long k = 0; k < size; ++k) {
            values[k] = front_.next(values[k]);
            held_.push_back(values[k]);
        }
        seen_ += size;
        run();

        // Report at most one clock time per bit of the block and keep the rest for the next
        // call, because hosts size clock_times by the block (pyibis-ami keeps no more).
        long room = static_cast<long>(std::floor(size * dt_ / ui_ + 1e-9));
        long count = 0;
        while (!clocks_.empty() && count < room) {
            clock_times[count++] = clocks_.front();
            clocks_.pop_front();
        }
        clock_times[count] = -1.0;
        report();
    }

    // The host keeps these pointers between calls, so both texts live in fixed buffers.
    const char *parameters_out() const { return parameters_out_; }
    const char *message() const { return message_; }
    void set_message(const std::string &text) {
        std::snprintf(message_, sizeof message_, "%s", text.c_str());
    }
    double vctrl() const { return vctrl_; }
    double ring_frequency() const { return f_; }
    bool half() const { return half_; }

  private:
    static double checked_interval(double sample_interval, double bit_time) {
        require(sample_interval > 0 && bit_time >= 2 * sample_interval,
                "bit_time must hold two or more sample intervals");
        return sample_interval;
    }

    static bool half_rate(const Settings &s, double bit_time) {
        if (std::fabs(bit_time * s.data_rate - 1) > RATE_TOLERANCE) {
            char text[160];
            std::snprintf(text, sizeof text, "bit_time %.4g ps does not match data_rate %g b/s "
                          "(%.4g ps) within 1 %%", 1e12 * bit_time, s.data_rate, 1e12 / s.data_rate);
            throw ModelError(text);
        }
        return s.data_rate == HALF_RATE;
    }

    double interpolate(double vctrl) const {
        const auto &v = s_.curve_vctrl;
        const auto &f = s_.curve_f;
        size_t n = v.size();
        size_t i = 0;
        if (vctrl >= v[n - 1])
            i = n - 2;
        else if (vctrl > v[0])
            while (i + 2 < n && v[i + 1] <= vctrl)
                ++i;
        return f[i] + (f[i + 1] - f[i]) * (vctrl - v[i]) / (v[i + 1] - v[i]);
    }

    double frequency(double vctrl) const {
        return std::max(interpolate(vctrl), 0.05 * s_.curve_f[0]);
    }

    double start_vctrl(double target) const {
        double low = 0, high = s_.vdd;
        if (!(interpolate(low) <= target && target <= interpolate(high))) {
            char text[160];
            std::snprintf(text, sizeof text, "vco_curve does not reach %.2f MHz between 0 V and vdd",
                          target / 1e6);
            throw ModelError(text);
        }
        for (int k = 0; k < 60; ++k) {
            double middle = 0.5 * (low + high);
            if (interpolate(middle) < target)
                low = middle;
            else
                high = middle;
        }
        return 0.5 * (low + high);
    }

    void advance() {
        // this cycle's votes switch the ring inside one eighth
        double step;
        if (eighth_ == switch_eighth_) {
            step = before_ / f_;
            Votes votes = pending_.front();
            pending_.pop_front();
            int up = votes.up, dn = votes.dn;
            ratio_ = 0.25 * (up * s_.vote_up + dn * s_.vote_dn + votes.changes * s_.vote_change);
            if (up || dn) {
                vctrl_ += (up * pump_up_ - dn * pump_dn_) / base_;
                vctrl_ = std::min(std::max(vctrl_, 0.0), s_.vdd);
                base_ = frequency(vctrl_);
            }
            f_ = base_ * (1 + ratio_);
            step += after_ / f_;
        } else {
            step = EIGHTH / f_;
        }
        t_ += step;
        eighth_ = (eighth_ + 1) & 7;
        sample_time_ = t_ + s_.phase_delays[eighth_];
        crossed_ = true;
    }

    bool sample(double &value) {
        double x = sample_time_ / dt_;
        long long i = static_cast<long long>(x);
        if (i + 2 > seen_)
            return false;
        long long first = seen_ - static_cast<long long>(held_.size());
        if (i < first)
            throw ModelError("a sampling instant fell behind the held waveform");
        double fraction = x - static_cast<double>(i);
        double a = held_[i - first], b = held_[i - first + 1];
        value = a + fraction * (b - a);

        long long keep = i - first - 64 - 2 * static_cast<long long>(std::ceil(ui_ / dt_));
        while (keep-- > 0)
            held_.pop_front();
        return true;
    }

    void run() {
        // At half rate ph0 and ph4 sample data and ph2 and ph6 the edges between them. Each
        // vote then counts twice, because each active bbpd slice drives its own leg and pump
        // cell and those of the idle slice beside it.
        int edge_mask = half_ ? 2 : 1;
        int legs = half_ ? 2 : 1;

        double value;
        while (true) {
            if (!crossed_)
                advance();

            // the slicers on the odd phases are unused at half rate
            if (half_ && (eighth_ & 1)) {
                crossed_ = false;
                continue;
            }
            if (!sample(value))
                return;
            crossed_ = false;

            // decision, and the Alexander vote of the slice that ends on a data sample
            bool bit = value > s_.slicer_offsets[eighth_];
            if (eighth_ & edge_mask) {
                edge_last_ = bit;
                continue;
            }
            int vote = 0;
            if (bit != data_last_) {
                if (edge_last_ == bit) {
                    ups_ += legs;
                    vote = 1;
                } else {
                    dns_ += legs;
                    vote = -1;
                }
            }
            if (vote != slice_votes_[eighth_ >> 1]) {
                changes_ += legs;
                slice_votes_[eighth_ >> 1] = vote;
            }
            data_last_ = bit;
            clocks_.push_back(sample_time_ - 0.5 * ui_);
            if (eighth_ == 0) {
                pending_.push_back({ups_, dns_, changes_});
                ups_ = dns_ = changes_ = 0;
            }
        }
    }

    void report() {
        std::snprintf(parameters_out_, sizeof parameters_out_, "(%s (vctrl %.9g) (ring_frequency %.9g))",
                      ROOT_NAME, vctrl_, f_);
    }

    Settings s_;
    double dt_, ui_;
    bool half_;
    double ring_ui_;
    FrontEnd front_;

    std::deque<double> held_;
    long long seen_ = 0;

    int switch_cycles_, switch_eighth_;
    double before_, after_, pump_up_, pump_dn_;

    double t_, vctrl_, base_, f_, ratio_ = 0, sample_time_ = 0;
    int eighth_ = 0, ups_ = 0, dns_ = 0, changes_ = 0;
    int slice_votes_[4] = {0, 0, 0, 0};
    bool data_last_ = false, edge_last_ = false, crossed_ = false;
    std::deque<Votes> pending_;
    std::deque<double> clocks_;

    char parameters_out_[200] = "", message_[400] = "";
};

char failure_message[400];
char failure_parameters[32];

}  // namespace

// ---------------------------------------------------------------------------
// AMI entry points
// ---------------------------------------------------------------------------

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval,
              double bit_time, char *AMI_parameters_in, char **AMI_parameters_out,
              void **AMI_memory_handle, char **msg) {
    *AMI_memory_handle = nullptr;
    try {
        if (!AMI_parameters_in)
            throw ModelError("no parameter string");
        Settings settings = read_settings(AMI_parameters_in);
        auto receiver = std::make_unique<Receiver>(settings, sample_interval, bit_time);
        if (impulse_matrix && row_size > 0)
            receiver->impulse(impulse_matrix, row_size, aggressors);

        char text[200];
        std::snprintf(text, sizeof text, "%s: %s, ring starts at %.6f MHz, vctrl %.6f V", ROOT_NAME,
                      receiver->half() ? "half rate" : "full rate",
                      receiver->ring_frequency() / 1e6, receiver->vctrl());
        receiver->set_message(text);
        *AMI_parameters_out = const_cast<char *>(receiver->parameters_out());
        *msg = const_cast<char *>(receiver->message());
        *AMI_memory_handle = receiver.release();
        return 1;
    } catch (const std::exception &error) {
        std::snprintf(failure_message, sizeof failure_message, "%s: error: %s", ROOT_NAME, error.what());
        std::snprintf(failure_parameters, sizeof failure_parameters, "(%s)", ROOT_NAME);
        *AMI_parameters_out = failure_parameters;
        *msg = failure_message;
        return 0;
    }
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out,
                 void *AMI_memory) {
    auto *receiver = static_cast<Receiver *>(AMI_memory);
    if (!receiver || !wave || !clock_times || wave_size < 0)
        return 0;
    try {
        receiver->wave(wave, wave_size, clock_times);
        *AMI_parameters_out = const_cast<char *>(receiver->parameters_out());
        return 1;
    } catch (const std::exception &error) {
        receiver->set_message(std::string(ROOT_NAME) + ": error: " + error.what());
        clock_times[0] = -1.0;
        return 0;
    }
}

long AMI_Close(void *AMI_memory) {
    delete static_cast<Receiver *>(AMI_memory);
    return 1;
}

}

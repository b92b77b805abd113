#include <cctype>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <string>
#include <vector>

namespace {

constexpr int kCodes = 64;
constexpr int kCyclesPerWord = 8;           // 125 ps clock cycles in one 1 GHz core word
constexpr int kFractionBits = 16;
constexpr std::int32_t kOneCode = 1 << kFractionBits;
constexpr std::uint32_t kPhaseMask = (1u << 22) - 1;
constexpr std::int32_t kIntegralMax = (1 << 23) - 1;
constexpr std::int32_t kIntegralMin = -(1 << 23);

constexpr int kWindowWords = 64;
constexpr int kErrorWords = 32;
constexpr int kStillCodes = 2;
constexpr int kCleanWords = 128;
constexpr int kAcquireTimeout = 4096;
constexpr int kSettleWords = 10;

// SETTINGS

struct Settings {
    int start_code = 0;
    int kp = 4;
    int ki = 8;
    double vref = 0.35;
    double code0_ps = 0.0;
    int latency_words = 12;
    bool mirror = true;
};

// Gains are clamped as the CONTROL register stores them.
void clamp_gains(int &kp, int &ki) {
    kp = kp < 4 ? 4 : (kp > 12 ? 12 : kp);
    ki = ki < 8 ? 8 : (ki > 12 ? 12 : ki);
    if (kp + ki > 16) {
        ki = 16 - kp < 8 ? 8 : 16 - kp;
        kp = 16 - ki;
    }
}

// PARAMETER STRING

struct Node {
    std::string atom;
    std::vector<Node> items;
    bool list = false;
};

class Reader {
public:
    explicit Reader(const std::string &text) : text_(text) {}

    bool parse(Node &node, std::string &error) {
        skip();
        if (!value(node, error))
            return false;
        skip();
        if (at_ < text_.size()) {
            error = "text after the parameter tree";
            return false;
        }
        return true;
    }

private:
    void skip() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }

    bool value(Node &node, std::string &error) {
        skip();
        if (at_ >= text_.size()) {
            error = "the parameter tree ends early";
            return false;
        }
        char c = text_[at_];
        if (c == '(') {
            ++at_;
            node.list = true;
            for (;;) {
                skip();
                if (at_ >= text_.size()) {
                    error = "unbalanced parentheses";
                    return false;
                }
                if (text_[at_] == ')') {
                    ++at_;
                    return true;
                }
                node.items.emplace_back();
                if (!value(node.items.back(), error))
                    return false;
            }
        }
        if (c == ')') {
            error = "unexpected ')'";
            return false;
        }
        if (c == '"') {
            std::size_t end = text_.find('"', at_ + 1);
            if (end == std::string::npos) {
                error = "unterminated string";
                return false;
            }
            node.atom = text_.substr(at_ + 1, end - at_ - 1);
            at_ = end + 1;
            return true;
        }
        std::size_t start = at_;
        while (at_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[at_])) &&
               text_[at_] != '(' && text_[at_] != ')')
            ++at_;
        node.atom = text_.substr(start, at_ - start);
        return true;
    }

    const std::string &text_;
    std::size_t at_ = 0;
};

bool read_integer(const std::string &text, long low, long high, int &out) {
    char *end = nullptr;
    long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0' || value < low || value > high)
        return false;
    out = static_cast<int>(value);
    return true;
}

bool read_real(const std::string &text, double &out) {
    char *end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        return false;
    out = value;
    return true;
}

bool read_settings(const std::string &text, Settings &settings, std::string &error) {
    Node root;
    Reader reader(text);
    if (!reader.parse(root, error))
        return false;
    if (!root.list || root.items.empty() || root.items[0].list) {
        error = "the parameter tree has no root name";
        return false;
    }
    for (std::size_t i = 1; i < root.items.size(); ++i) {
        const Node &item = root.items[i];
        if (!item.list || item.items.size() != 2 || item.items[0].list || item.items[1].list) {
            error = "a parameter is not a (name value) pair";
            return false;
        }
        const std::string &name = item.items[0].atom;
        const std::string &value = item.items[1].atom;
        bool ok;
        if (name == "start_code")
            ok = read_integer(value, 0, kCodes - 1, settings.start_code);
        else if (name == "kp")
            ok = read_integer(value, 0, 15, settings.kp);
        else if (name == "ki")
            ok = read_integer(value, 0, 15, settings.ki);
        else if (name == "vref")
            ok = read_real(value, settings.vref);
        else if (name == "code0_ps")
            ok = read_real(value, settings.code0_ps) && settings.code0_ps >= 0.0;
        else if (name == "latency_words")
            ok = read_integer(value, 2, 64, settings.latency_words);
        else if (name == "mirror") {
            ok = value == "True" || value == "False";
            settings.mirror = value == "True";
        } else {
            error = "unknown parameter '" + name + "'";
            return false;
        }
        if (!ok) {
            error = "parameter " + name + " has the bad value '" + value + "'";
            return false;
        }
    }
    clamp_gains(settings.kp, settings.ki);
    return true;
}

// LOOP FILTER
// The RTL's arithmetic: a 22-bit phase of 6 integer and 16 fractional code
// bits, a saturating 24-bit integral and a step of at most one code. A word's
// steps are held and applied at the next update, as the RTL's step register
// does, and a word with no vote holds no step. load and quarter_step drop a
// held step.

class LoopFilter {
public:
    void setup(int kp, int ki) {
        kp_ = kp;
        ki_ = ki;
    }

    void load(int code) {
        phase_ = static_cast<std::uint32_t>(code) << kFractionBits;
        integral_ = 0;
        pending_ = false;
    }

    void update(int late, int early) {
        if (pending_) {
            std::int32_t sum = integral_ + integral_step_;
            integral_ = sum > kIntegralMax ? kIntegralMax : (sum < kIntegralMin ? kIntegralMin : sum);
            std::int32_t delta = proportional_step_ + integral_;
            delta = delta > kOneCode ? kOneCode : (delta < -kOneCode ? -kOneCode : delta);
            phase_ = (phase_ + static_cast<std::uint32_t>(delta)) & kPhaseMask;
        }

        std::int32_t vote = early - late;
        pending_ = late != 0 || early != 0;
        proportional_step_ = vote * (1 << (16 - kp_));
        integral_step_ = vote * (1 << (16 - kp_ - ki_));
    }

    void quarter_step() {
        phase_ = (phase_ + kOneCode) & kPhaseMask;
        integral_ = 0;
        pending_ = false;
    }

    int code() const { return static_cast<int>(phase_ >> kFractionBits); }
    std::uint32_t phase() const { return phase_; }
    std::int32_t integral() const { return integral_; }

private:
    int kp_ = 4;
    int ki_ = 8;
    std::uint32_t phase_ = 0;
    std::int32_t integral_ = 0;
    bool pending_ = false;
    std::int32_t proportional_step_ = 0;
    std::int32_t integral_step_ = 0;
};

// MIRROR DETECTOR

class MirrorDetector {
public:
    int turns = 0;

    void idle(int code) {
        word_count_ = error_words_ = vote_words_ = farthest_ = steps_left_ = 0;
        window_code_ = code;
        stepping_ = false;
    }

    bool stepping() const { return stepping_; }

    // One word in ACQUIRE; code is the loop's code before this word's update.
    void word(int code, bool voted, bool error) {
        int offset = ((code - window_code_) % kCodes + kCodes) % kCodes;
        int distance = offset >= kCodes / 2 ? kCodes - offset : offset;
        if (stepping_) {
            steps_left_ = (steps_left_ + 15) & 15;
            if (steps_left_ == 0) {
                stepping_ = false;
                word_count_ = error_words_ = vote_words_ = farthest_ = 0;
                window_code_ = (code + 1) % kCodes;
            }
            return;
        }
        if (word_count_ == kWindowWords - 1) {
            bool turn = (error_words_ + (error ? 1 : 0) > kErrorWords && farthest_ <= kStillCodes &&
                         distance <= kStillCodes) ||
                        (vote_words_ == 0 && !voted);
            word_count_ = error_words_ = vote_words_ = farthest_ = 0;
            window_code_ = code;
            if (turn) {
                stepping_ = true;
                steps_left_ = 0;
                ++turns;
            }
            return;
        }
        error_words_ += error ? 1 : 0;
        ++word_count_;
        vote_words_ += voted ? 1 : 0;
        if (distance > farthest_)
            farthest_ = distance;
    }

private:
    int word_count_ = 0;
    int error_words_ = 0;
    int vote_words_ = 0;
    int window_code_ = 0;
    int farthest_ = 0;
    int steps_left_ = 0;    // sixteen steps, counted down through zero
    bool stepping_ = false;
};

// RECEIVER

enum class State { Acquire, Ready, Fail };

const char *state_name(State state) {
    switch (state) {
    case State::Acquire: return "ACQUIRE";
    case State::Ready: return "READY";
    default: return "FAIL";
    }
}

class Receiver {
public:
    std::string message;
    std::string parameters_out;
    bool ok = false;

    bool init(const Settings &settings, double sample_interval, double bit_time) {
        if (!(sample_interval > 0.0) || !(bit_time > 0.0) || sample_interval > bit_time / 4) {
            message = "norvane_rx: error: the sample interval must be a quarter of the bit time or less";
            return false;
        }
        settings_ = settings;
        dt_ps_ = sample_interval * 1e12;
        ui_ps_ = bit_time * 1e12;
        period_ps_ = 2 * ui_ps_;
        if (settings_.code0_ps >= period_ps_) {
            message = "norvane_rx: error: code0_ps must lie within one clock period";
            return false;
        }
        loop_.setup(settings_.kp, settings_.ki);
        loop_.load(settings_.start_code);
        mirror_.idle(settings_.start_code);
        // The filter holds every word's step for one word, so the queue is one word shorter.
        applied_.assign(settings_.latency_words - 1, settings_.start_code);
        sampled_code_ = settings_.start_code;
        sampled_unwrapped_ = settings_.start_code;
        char text[200];
        std::snprintf(text, sizeof text,
                      "norvane_rx: start code %d, kp %d, ki %d, vref %.4f V, code 0 at %.2f ps, latency %d words",
                      settings_.start_code, settings_.kp, settings_.ki, settings_.vref, settings_.code0_ps,
                      settings_.latency_words);
        message = text;
        ok = true;
        report();
        return true;
    }

    // The clock times still waiting are written, at most one a bit of this
    // block, and ended by -1. A sample needs input past it, so the last few
    // wait for the next block.
    void get_wave(const double *wave, long size, double *clock_times) {
        wave_.insert(wave_.end(), wave, wave + size);
        received_ += size;
        while (take_word()) {
        }
        long bits = static_cast<long>(std::floor(size * dt_ps_ / ui_ps_));
        long count = 0;
        while (count < bits && !pending_.empty()) {
            clock_times[count++] = pending_.front();
            pending_.pop_front();
        }
        clock_times[count] = -1.0;
        trim();
        report();
    }

private:
    // Linear between samples; false while the input does not reach the time yet.
    bool value_at(double time_ps, double &value) const {
        double position = time_ps / dt_ps_;
        long index = static_cast<long>(std::floor(position));
        if (index + 1 >= received_)
            return false;
        long local = index - base_;
        if (local < 0)
            local = 0;
        double fraction = position - index;
        value = wave_[local] + (wave_[local + 1] - wave_[local]) * fraction;
        return true;
    }

    // Code changes are at most one step a word, so the phase is unwrapped
    // through 63 to 0 as the interpolator does: code 0 is code 64 one clock
    // period later.
    double d0_time(long cycle, int code) {
        int step = ((code - sampled_code_ + kCodes / 2) % kCodes + kCodes) % kCodes - kCodes / 2;
        long unwrapped = sampled_unwrapped_ + step;
        return settings_.code0_ps + cycle * period_ps_ + unwrapped * period_ps_ / kCodes;
    }

    bool take_word() {
        int code = applied_.front();
        long first = word_ * kCyclesPerWord;
        double last = d0_time(first + kCyclesPerWord - 1, code) + 0.75 * period_ps_;
        double probe;
        if (!value_at(last, probe))
            return false;

        int step = ((code - sampled_code_ + kCodes / 2) % kCodes + kCodes) % kCodes - kCodes / 2;
        sampled_unwrapped_ += step;
        sampled_code_ = code;

        // SAMPLES
        int late = 0, early = 0;
        std::vector<int> bits;
        bits.reserve(2 * kCyclesPerWord);
        for (int n = 0; n < kCyclesPerWord; ++n) {
            double d0 = d0_time(first + n, code);
            double v[4];
            for (int slicer = 0; slicer < 4; ++slicer)
                value_at(d0 + slicer * period_ps_ / 4, v[slicer]);
            int sd0 = v[0] > settings_.vref, se0 = v[1] > settings_.vref;
            int sd1 = v[2] > settings_.vref, se1 = v[3] > settings_.vref;

            // single-edge votes: late on rising data only, early on falling only
            late += !sd0 && se0 && sd1;
            early += sd0 && se0 && !sd1;
            if (have_previous_) {
                late += !previous_d1_ && previous_e1_ && sd0;
                early += previous_d1_ && previous_e1_ && !sd0;
            }
            previous_d1_ = sd1;
            previous_e1_ = se1;
            have_previous_ = true;

            bits.push_back(sd0);
            bits.push_back(sd1);
            pending_.push_back((d0 - ui_ps_ / 2) * 1e-12);
            pending_.push_back((d0 + ui_ps_ / 2) * 1e-12);
        }

        // PRBS7 CHECK
        bool word_error = false;
        for (int bit : bits) {
            if (history_.size() == 7) {
                word_error |= bit != (history_[0] ^ history_[1]);
                history_.pop_front();
            }
            history_.push_back(bit);
        }

        // SEQUENCER AND LOOP
        bool voted = late + early > 0;
        if (state_ == State::Acquire) {
            bool settling = acquire_words_ < kSettleWords;
            if (checked_)
                clean_ = last_error_ ? 0 : clean_ + 1;
            if (settling) {
                loop_.load(settings_.start_code);
                mirror_.idle(loop_.code());
            } else if (settings_.mirror && mirror_.stepping()) {
                mirror_.word(loop_.code(), voted, checked_ && last_error_);
                loop_.quarter_step();
            } else {
                if (settings_.mirror)
                    mirror_.word(loop_.code(), voted, checked_ && last_error_);
                loop_.update(late, early);
            }
            ++acquire_words_;
            if (clean_ == kCleanWords)
                state_ = State::Ready;
            else if (acquire_words_ == kAcquireTimeout)
                state_ = State::Fail;
        } else if (state_ == State::Ready) {
            loop_.update(late, early);
        }
        checked_ = true;
        last_error_ = word_error;
        late_total_ += late;
        early_total_ += early;

        applied_.pop_front();
        applied_.push_back(loop_.code());
        ++word_;
        return true;
    }

    // Drops input older than a few clock periods before the next word.
    void trim() {
        double next = d0_time(word_ * kCyclesPerWord, applied_.front()) - 4 * period_ps_;
        long keep = static_cast<long>(std::floor(next / dt_ps_)) - base_;
        if (keep > 65536 && keep < static_cast<long>(wave_.size())) {
            wave_.erase(wave_.begin(), wave_.begin() + keep);
            base_ += keep;
        }
    }

    void report() {
        char text[400];
        std::snprintf(text, sizeof text,
                      "(norvane_rx (code %d) (state %s) (words %ld) (acquire_words %ld) (quarter_turns %d) "
                      "(late %ld) (early %ld))",
                      loop_.code(), state_name(state_), word_, acquire_words_, mirror_.turns, late_total_,
                      early_total_);
        parameters_out = text;
    }

    Settings settings_;
    double dt_ps_ = 1.0;
    double ui_ps_ = 62.5;
    double period_ps_ = 125.0;
    std::vector<double> wave_;
    long base_ = 0;
    long received_ = 0;

    LoopFilter loop_;
    MirrorDetector mirror_;
    std::deque<int> applied_;
    int sampled_code_ = 0;
    long sampled_unwrapped_ = 0;
    long word_ = 0;

    State state_ = State::Acquire;
    long acquire_words_ = 0;
    int clean_ = 0;
    bool checked_ = false;
    bool last_error_ = false;
    std::deque<int> history_;
    bool have_previous_ = false;
    int previous_d1_ = 0;
    int previous_e1_ = 0;
    long late_total_ = 0;
    long early_total_ = 0;
    std::deque<double> pending_;
};

}  // namespace

// IBIS-AMI ENTRY POINTS

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg) {
    (void)impulse_matrix;
    (void)row_size;
    (void)aggressors;
    Receiver *receiver = new Receiver;
    *AMI_memory_handle = receiver;
    Settings settings;
    std::string error;
    if (!AMI_parameters_in || !read_settings(AMI_parameters_in, settings, error)) {
        receiver->message = "norvane_rx: error: " + (AMI_parameters_in ? error : std::string("no parameters"));
        receiver->parameters_out = "(norvane_rx)";
    } else {
        receiver->init(settings, sample_interval, bit_time);
    }
    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char *>(receiver->parameters_out.c_str());
    if (msg)
        *msg = const_cast<char *>(receiver->message.c_str());
    return receiver->ok ? 1 : 0;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out,
                 void *AMI_memory) {
    Receiver *receiver = static_cast<Receiver *>(AMI_memory);
    if (!receiver || !receiver->ok || !wave || wave_size < 0 || !clock_times)
        return 0;
    receiver->get_wave(wave, wave_size, clock_times);
    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char *>(receiver->parameters_out.c_str());
    return 1;
}

long AMI_Close(void *AMI_memory) {
    delete static_cast<Receiver *>(AMI_memory);
    return 1;
}

}

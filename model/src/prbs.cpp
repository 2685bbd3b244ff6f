// PRBS generators and the self-synchronising checker; see prbs.h.
#include "prbs.h"

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace meas {

const PrbsKind kPrbs7{7, 6, 6, "prbs7"};
const PrbsKind kPrbs31{31, 28, 30, "prbs31"};

const PrbsKind& prbs_kind(const std::string& name) {
    std::string s;
    for (char c : name) s += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (s == "prbs7") return kPrbs7;
    if (s == "prbs31") return kPrbs31;
    throw std::invalid_argument("unknown pattern `" + name + "` (prbs7 or prbs31)");
}

static inline std::uint64_t mask(int n) { return (n >= 64) ? ~0ULL : ((1ULL << n) - 1); }

// b[n] = b[n-N] ^ b[n-M]; hist bit i holds b[n-1-i].
static inline int rec(const PrbsKind& k, std::uint64_t hist) {
    return static_cast<int>(((hist >> (k.order - 1)) ^ (hist >> (k.tap - 1))) & 1ULL);
}

PrbsGen::PrbsGen(const PrbsKind& k, std::uint64_t seed) : k_(k), hist_(seed & mask(k.order)) {
    if (hist_ == 0) hist_ = 1;
}

int PrbsGen::next() {
    int b = rec(k_, hist_);
    hist_ = ((hist_ << 1) | static_cast<std::uint64_t>(b)) & mask(k_.order);
    return b;
}

long prbs_violations(const PrbsKind& k, const std::vector<int>& bits) {
    long bad = 0;
    for (std::size_t n = static_cast<std::size_t>(k.order); n < bits.size(); ++n)
        if ((bits[n - k.order] ^ bits[n - k.tap]) != bits[n]) ++bad;
    return bad;
}

PrbsChecker::PrbsChecker(const PrbsKind& k, int confirm, int drop_errors)
    : k_(k), confirm_(std::max(0, confirm)), drop_errors_(std::max(1, drop_errors)) {}

int PrbsChecker::predict(std::uint64_t hist) const { return rec(k_, hist); }

void PrbsChecker::drop() {
    ++drops_;
    state_ = State::Seeding;
    have_ = 0;   // re-seed from fresh bits
    confirmed_ = 0;
    recent_err_ = 0;
}

void PrbsChecker::push(int bit) {
    bit = bit ? 1 : 0;
    const long idx = n_in_++;
    zero_run_ = bit ? 0 : zero_run_ + 1;
    const std::uint64_t m = mask(k_.order);
    bool just_locked = false;

    switch (state_) {
    case State::Seeding:
        break;
    case State::Confirming:
        if (predict(rx_hist_) == bit) {
            if (++confirmed_ >= confirm_) {
                state_ = State::Locked;
                ++locks_;
                recent_err_ = 0;
                just_locked = true;
            }
        } else {
            state_ = State::Seeding;   // the seed was not the sequence: slide on
            confirmed_ = 0;
        }
        break;
    case State::Locked: {
        const int want = predict(gen_hist_);
        gen_hist_ = ((gen_hist_ << 1) | static_cast<std::uint64_t>(want)) & m;
        const bool err = want != bit;
        ++compared_;
        if (first_cmp_ < 0) first_cmp_ = idx;
        recent_err_ = (recent_err_ << 1) | (err ? 1u : 0u);
        if (err) {
            ++errors_;
            if (err_pos_.size() < 1000) err_pos_.push_back(idx);
        }
        if (zero_run_ > k_.max_zero_run) {
            drop();   // longer zero run than the sequence allows: a dead or stopped lane
        } else {
            int recent = 0;
            for (std::uint32_t r = recent_err_; r; r &= r - 1) ++recent;
            if (recent >= drop_errors_) drop();
        }
        break;
    }
    }

    rx_hist_ = ((rx_hist_ << 1) | static_cast<std::uint64_t>(bit)) & m;
    if (have_ < k_.order) ++have_;

    if (state_ == State::Seeding && have_ >= k_.order && rx_hist_ != 0 && zero_run_ <= k_.max_zero_run) {
        // Non-zero seed of `order` received bits: confirm it (or lock at once if confirm == 0).
        confirmed_ = 0;
        if (confirm_ == 0) {
            state_ = State::Locked;
            ++locks_;
            recent_err_ = 0;
        } else {
            state_ = State::Confirming;
        }
        gen_hist_ = rx_hist_;
    } else if (state_ == State::Confirming || just_locked) {
        gen_hist_ = rx_hist_;   // the register follows the received bits until lock
    }
}

}  // namespace meas

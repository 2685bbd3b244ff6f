// PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1) generators and a self-synchronising
// checker for the lane's received bit stream.
//
// Both sequences obey b[n] = b[n - N] xor b[n - M] with (N, M) = (7, 6) and (31, 28): the
// Fibonacci register {s[N-1] .. s[0]} shifted left with s[N-1] xor s[M-1] fed in, i.e. the
// common `lfsr <= {lfsr[5:0], lfsr[6] ^ lfsr[5]}` of PRBS7.
#pragma once
#include <cstdint>
#include <string>
#include <vector>

namespace meas {

struct PrbsKind {
    int order;          // N: length of the register and of a seed
    int tap;            // M: b[n] = b[n-N] ^ b[n-M]
    int max_zero_run;   // longest run of zeros the sequence holds (N - 1)
    const char* name;
};

extern const PrbsKind kPrbs7;
extern const PrbsKind kPrbs31;
// "prbs7" or "prbs31" (case-insensitive); throws std::invalid_argument otherwise.
const PrbsKind& prbs_kind(const std::string& name);

// Generator: emits the sequence from a non-zero seed of `order` bits (oldest first).
class PrbsGen {
public:
    explicit PrbsGen(const PrbsKind& k, std::uint64_t seed = 0x7fffffffULL);
    int next();
private:
    const PrbsKind& k_;
    std::uint64_t hist_;   // bit i = b[n-1-i]
};

// Whether a bit sequence obeys the recurrence of kind k from its `order`-th bit on (count of bits
// that do not).
long prbs_violations(const PrbsKind& k, const std::vector<int>& bits);

// Self-synchronising checker.
//  - Seeding: takes the last `order` received bits as a seed; an all-zero seed is refused (it keeps
//    waiting). The seed is then confirmed on the next `confirm` bits, predicted from the received
//    bits; a miss re-seeds. Confirmation bits are not counted as compared.
//  - Locked: each bit is compared with the checker's own free-running register, so one wrong bit
//    counts once. Lock drops on a run of received zeros longer than the sequence holds, or on
//    `drop_errors` errors within the last 32 compared bits; the checker then re-seeds from fresh bits.
class PrbsChecker {
public:
    PrbsChecker(const PrbsKind& k, int confirm = 7, int drop_errors = 8);
    // Feed one received bit (0/1).
    void push(int bit);

    long bits_in() const { return n_in_; }
    long bits_compared() const { return compared_; }
    long bit_errors() const { return errors_; }
    long lock_drops() const { return drops_; }
    long locks() const { return locks_; }
    bool locked() const { return state_ == State::Locked; }
    // Index (0-based, in received bits) of the first bit compared after the first lock, or -1.
    long first_compared_bit() const { return first_cmp_; }
    // Indices of the bits found wrong (up to 1000 kept).
    const std::vector<long>& error_positions() const { return err_pos_; }
    // error_free_bits as the lane bench defines it: bits compared if none was wrong and lock never
    // dropped, else 0.
    long error_free_bits() const { return (errors_ == 0 && drops_ == 0) ? compared_ : 0; }

private:
    enum class State { Seeding, Confirming, Locked };
    const PrbsKind& k_;
    int confirm_, drop_errors_;
    State state_ = State::Seeding;
    std::uint64_t rx_hist_ = 0;    // last received bits, bit i = b[n-1-i]
    std::uint64_t gen_hist_ = 0;   // checker's own register when locked
    int have_ = 0;                 // received bits since the last (re)start of seeding
    int confirmed_ = 0;
    int zero_run_ = 0;
    std::uint32_t recent_err_ = 0; // error flags of the last 32 compared bits
    long n_in_ = 0, compared_ = 0, errors_ = 0, drops_ = 0, locks_ = 0, first_cmp_ = -1;
    std::vector<long> err_pos_;
    int predict(std::uint64_t hist) const;
    void drop();
};

}  // namespace meas

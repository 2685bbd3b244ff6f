#!/usr/bin/env bash
# Tests of the lane's measurement programs (lane_measure, wave_stats) on synthetic wrdata files
# whose figures are known in closed form. The inputs are written at test time by
# build/bin/mk_measure_cases (model/bin/mk_measure_cases.cpp) into a temporary folder; the
# expected numbers below follow from the constants stated there.
# Exit non-zero on any failure; the last line is `N passed, M failed`.
set -uo pipefail
cd "$(dirname "$0")/.."

if ! make -s model; then
    echo "measure_test: make model failed"
    echo "0 passed, 1 failed"
    exit 1
fi
T=$(mktemp -d)
trap 'rm -rf "$T"' EXIT
build/bin/mk_measure_cases "$T" >/dev/null || { echo "mk_measure_cases failed"; echo "0 passed, 1 failed"; exit 1; }

LM=build/bin/lane_measure
WS=build/bin/wave_stats
passed=0
failed=0
ok()  { passed=$((passed + 1)); }
bad() { failed=$((failed + 1)); echo "FAIL: $*"; }

# run NAME PROGRAM ARGS...: stdout to $T/NAME.out, stderr to $T/NAME.err, exit code to $T/NAME.rc
run() {
    local name=$1; shift
    "$@" >"$T/$name.out" 2>"$T/$name.err"
    echo $? >"$T/$name.rc"
}
lane() {   # lane NAME CASE [extra args]: a 10 Gb/s lane run on case CASE
    local name=$1 case=$2; shift 2
    run "$name" "$LM" --wave "$T/$case.dat" --bits "$T/$case.bits" --ui 100e-12 --vdd 1.2 --vcc 2.5 \
        --settle-ui 60 "$@"
}
val() { sed -n "s/^$2 = \(.*\)\$/\1/p" "$T/$1.out" | head -1; }

# near NAME FIGURE EXPECTED TOL
near() {
    local v; v=$(val "$1" "$2")
    if [ -z "$v" ]; then bad "$1: no figure $2"; return; fi
    if awk -v v="$v" -v e="$3" -v t="$4" 'BEGIN { d = v - e; if (d < 0) d = -d; exit !(d <= t) }'; then ok
    else bad "$1: $2 = $v, expected $3 +/- $4"; fi
}
# cmp NAME FIGURE OP VALUE   (OP: -eq -ge -gt -le)
cmpf() {
    local v; v=$(val "$1" "$2")
    if [ -z "$v" ]; then bad "$1: no figure $2"; return; fi
    if awk -v v="$v" -v w="$4" -v op="$3" 'BEGIN {
        r = (op == "-eq") ? v == w : (op == "-ge") ? v >= w : (op == "-gt") ? v > w : (op == "-le") ? v <= w : 0
        exit !r }'; then ok
    else bad "$1: $2 = $v, expected $3 $4"; fi
}
# same NAME FIGURE1 FIGURE2: two figures equal
same() {
    local a b; a=$(val "$1" "$2"); b=$(val "$1" "$3")
    if [ -n "$a" ] && [ "$a" = "$b" ]; then ok; else bad "$1: $2 = '$a' differs from $3 = '$b'"; fi
}
absent() { if grep -q "^$2 = " "$T/$1.out"; then bad "$1: figure $2 printed but cannot be computed"; else ok; fi; }
rc() { local r; r=$(cat "$T/$1.rc"); if [ "$r" = "$2" ]; then ok; else bad "$1: exit $r, expected $2"; fi; }
clean_stdout() {   # every stdout line is `name = number` or a comment
    if grep -Ev '^(#.*|[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eEinf]+)$' "$T/$1.out" >"$T/$1.junk"; then
        bad "$1: stray stdout: $(head -2 "$T/$1.junk")"
    else ok; fi
}

# 1. clean PRBS7 lane: 14 words, 2 of fill; eye 2(a-b) = 90 mV, 1 - (20 + 10*15/120)/100 = 0.7875 UI
lane clean clean
rc clean 0
clean_stdout clean
same clean error_free_bits bits_compared
cmpf clean bits_compared -ge 127
cmpf clean bit_errors -eq 0
cmpf clean lock_drops -eq 0
cmpf clean lock_word -eq 2
near clean latency_ui 64.8 0.01          # (7.03 ns - 0.05 ns)/100 ps - 5
cmpf clean tx_bit_errors -eq 0
cmpf clean error_hits -eq 21             # e0 on 14 words, e1 on 7
near clean eye_height_mv 90 1
near clean eye_width_ui 0.7875 0.02
near clean sum_delay_ps 3520.625 1       # F + UI/2 + Tr*b/(4a)
near clean eye_centre_ps 70.625 1        # (50 ps + 3520.625 ps) mod 100 ps
near clean sum_cursor_mv 120 1
near clean h1_mv 15 0.5
near clean h2_mv 0 0.5
near clean hm1_mv 0 0.5
near clean sum_swing_mvppd 120 3
near clean sum_cm_v 2.25 0.001
near clean power_vcc_mw 100 0.05         # 2.5 V x 40 mA
near clean power_vdd_mw 12 0.01          # 1.2 V x 10 mA
near clean power_mw 112 0.05
near clean energy_pj_per_bit 11.2 0.01   # 112 mW x 100 ps
near clean ffd_from_prev_crossing_ps 40 0.5
near clean ffd_to_next_crossing_ps 60 0.5
near clean ffd_sample_pos_ui 0.4 0.01
near clean cm_ctlein_v 1.85 0.001
near clean cm_ckin_v 2.1 0.001

# 2. one flipped bit (word 8, D13)
lane flip flip
rc flip 0
cmpf flip error_free_bits -eq 0
cmpf flip bit_errors -eq 1
cmpf flip tx_bit_errors -eq 1
cmpf flip bits_compared -ge 127
# ... and the same run from word 9 on (a window, as the idle deck uses after wake): error-free
lane flipwin flip --from 33e-9
same flipwin error_free_bits bits_compared
cmpf flipwin bits_compared -ge 127

# 3. dead lane: only zeros; the checker refuses the all-zero seed
lane dead dead
rc dead 0
cmpf dead error_free_bits -eq 0
cmpf dead bits_compared -eq 0
absent dead lock_word
absent dead latency_ui

# 4. stuck-at-one lane
lane stuck1 stuck1
rc stuck1 0
cmpf stuck1 error_free_bits -eq 0
absent stuck1 latency_ui

# 5. a burst of 12 zeros in the stream: lock drops on the 7th zero, re-locks, no error-free bits
lane gap gap
cmpf gap error_free_bits -eq 0
cmpf gap lock_drops -ge 1
cmpf gap bit_errors -ge 1
cmpf gap bits_compared -ge 127

# 6. PRBS31 lane, checked as PRBS31 and (wrongly) as PRBS7
lane p31 prbs31 --pattern prbs31
same p31 error_free_bits bits_compared
cmpf p31 bits_compared -ge 127
near p31 latency_ui 64.8 0.01
lane p31as7 prbs31 --pattern prbs7
cmpf p31as7 error_free_bits -eq 0

# 7. other spellings of the names: V(D0), V(CLKW), V(SUMP), vvcc#branch, ivdd
lane alias alias
same alias error_free_bits bits_compared
cmpf alias bits_compared -ge 127
near alias eye_height_mv 90 1
near alias energy_pj_per_bit 11.2 0.01

# 8. half-rate eye (UI 200 ps): 2(a-b) = 80 mV, 1 - (30 + 20*10/100)/200 = 0.84 UI
run eye5 "$LM" --wave "$T/eye5.dat" --bits "$T/eye5.bits" --ui 200e-12 --vdd 1.2 --vcc 2.5 --settle-ui 30
rc eye5 0
near eye5 eye_height_mv 80 1
near eye5 eye_width_ui 0.84 0.02
near eye5 sum_delay_ps 4231 1
near eye5 energy_pj_per_bit 22.4 0.02
same eye5 error_free_bits bits_compared
near eye5 ffd_sample_pos_ui 0.4 0.01

# 9. closed eye: 2(a - b - c - p) = -10 mV (printed as it is), width 0, pulse 40/20/15/10 mV
lane closed closed
rc closed 0
near closed eye_height_mv -10 1
near closed eye_width_ui 0 0.001
near closed sum_cursor_mv 80 1
near closed h1_mv 20 0.5
near closed h2_mv 15 0.5
near closed hm1_mv 10 0.5

# 10. a required column missing, an unparsable number, a missing option: non-zero exit, no figures
lane noclk noclk
rc noclk 2
if grep -q clkw "$T/noclk.err"; then ok; else bad "noclk: stderr does not name clkw"; fi
if grep -q ' = ' "$T/noclk.out"; then bad "noclk: figures printed"; else ok; fi
lane badnum badnum
rc badnum 2
if grep -q ' = ' "$T/badnum.out"; then bad "badnum: figures printed"; else ok; fi
run nobits "$LM" --wave "$T/clean.dat" --ui 100e-12 --vdd 1.2 --vcc 2.5
rc nobits 1

# 11. wave_stats
run ws1 "$WS" --wave "$T/clean.dat" --col cm_ckinp
rc ws1 0
near ws1 mean 2.05 1e-9
near ws1 pp 0 1e-9
run ws2 "$WS" --wave "$T/clean.dat" --col "v(clkw)" --cross-after 7.1e-9 --level 0.6
near ws2 cross_s 8.63e-9 1e-13
cmpf ws2 cross_dir -eq -1
run ws3 "$WS" --wave "$T/clean.dat" --col sump --minus sumn --from 10e-9 --to 20e-9
near ws3 max 0.075 1e-9
near ws3 min -0.075 1e-9
run ws4 "$WS" --wave "$T/clean.dat" --col nosuch
rc ws4 2

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]

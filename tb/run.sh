#!/usr/bin/env bash
# lane_ctrl's logic bench: lint, synthesis, the Verilator and Icarus cases (doc/registers.md).
set -euo pipefail
cd "$(dirname "$0")/.."
OUT=build/logic
mkdir -p "$OUT"
VERILATOR=${VERILATOR:-/usr/local/bin/verilator}
SRCS=(rtl/lane_*.sv)

# 1. lint
if ! "$VERILATOR" --lint-only -Wall -Irtl --top-module lane_ctrl "${SRCS[@]}" > "$OUT/lint.log" 2>&1; then
    cat "$OUT/lint.log" >&2
    echo "tb/run.sh: verilator --lint-only -Wall failed" >&2
    exit 1
fi
echo "# lint: verilator --lint-only -Wall clean on rtl/"

# 2. synthesis, no latch. read_slang turns an incomplete always_comb into a combinational loop rather
#    than a latch cell, so `check -assert` (loops, undriven or multiply driven nets) is part of the test.
if ! yosys -q -l "$OUT/synth.log" -p "read_slang -I rtl ${SRCS[*]} --top lane_ctrl; \
      synth -top lane_ctrl; \
      select -assert-none t:\$_DLATCH* t:\$dlatch* t:\$_SR_* t:\$sr t:\$_DLATCHSR* t:\$dlatchsr t:\$latch*; \
      check -assert; \
      tee -o $OUT/synth_stat.txt stat" > /dev/null 2>&1; then
    tail -30 "$OUT/synth.log" >&2
    echo "tb/run.sh: yosys synthesis of lane_ctrl failed (or a latch was inferred)" >&2
    exit 1
fi
cells=$(awk '/=== lane_ctrl ===/{f=1} f && /cells$/ {print $1; exit}' "$OUT/synth_stat.txt")
ffs=$(awk '/=== lane_ctrl ===/{f=1} f && /\$_DFF/ {s+=$1} END{print s+0}' "$OUT/synth_stat.txt")
echo "# synth: yosys synth -top lane_ctrl: ${cells:-?} cells, ${ffs} flip-flops, no latch"

# 3. bench
"$VERILATOR" --cc --exe --build -j 2 -O2 -Irtl --top-module lane_ctrl -Mdir "$OUT/obj" \
    -CFLAGS "-std=c++17 -O2" -o tb_lane_ctrl "${SRCS[@]}" tb/tb_lane_ctrl.cpp > "$OUT/build.log" 2>&1 || {
    tail -40 "$OUT/build.log" >&2
    echo "tb/run.sh: the bench did not build" >&2
    exit 1
}
st=0
vout=$("$OUT/obj/tb_lane_ctrl") || st=$?
grep -v '^cases = \|^failures = ' <<<"$vout" || true
vcases=$(sed -n 's/^cases = \([0-9]*\)$/\1/p' <<<"$vout")
vfails=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' <<<"$vout")

# 4. Icarus (event-driven): the reset test, the runt case and the capture case of tb/tb_reset.sv on
#    the RTL as written.
#    A compile or run failure is printed as a missed case, never skipped. Icarus's notes on the RTL
#    ("sorry: constant selects ... sensitive to all bits", "unique ... ignored") are kept in the log.
ICARUS=${ICARUS:-iverilog}
VVP=${VVP:-vvp}
ICASES=(icarus_reset icarus_runts icarus_capture)   # the cases of tb/tb_reset.sv
icases=${#ICASES[@]}
ifails=$icases
if ! command -v "$ICARUS" > /dev/null 2>&1 || ! command -v "$VVP" > /dev/null 2>&1; then
    for c in "${ICASES[@]}"; do echo "# case $c: MISS (iverilog or vvp not found)"; done
elif ! "$ICARUS" -g2012 -Irtl -s tb_reset -o "$OUT/tb_reset.vvp" "${SRCS[@]}" tb/tb_reset.sv \
        > "$OUT/icarus_build.log" 2>&1; then
    grep -v 'sorry: constant selects\|unique/unique0' "$OUT/icarus_build.log" | tail -20
    for c in "${ICASES[@]}"; do
        echo "# case $c: MISS (iverilog -g2012 could not compile the RTL; build/logic/icarus_build.log)"
    done
else
    iout=$("$VVP" -n "$OUT/tb_reset.vvp" 2>&1) || true
    grep '^#' <<<"$iout" || true
    c=$(sed -n 's/^icarus_cases = \([0-9]*\)$/\1/p' <<<"$iout")
    f=$(sed -n 's/^icarus_failures = \([0-9]*\)$/\1/p' <<<"$iout")
    if [ -z "$c" ] || [ -z "$f" ]; then
        tail -10 <<<"$iout"
        echo "# case icarus_run: MISS (vvp ended without its totals)"
        icases=$((icases + 1))
        ifails=$icases
    else
        icases=$c
        ifails=$f
    fi
fi
echo "# icarus: iverilog $("$ICARUS" -V 2>/dev/null | head -1 | awk '{print $4}'), $icases cases, $ifails failures"
echo "cases = $(( ${vcases:-0} + icases ))"
echo "failures = $(( ${vfails:-1} + ifails ))"
# this bench's CPU (its children: Verilator, Yosys, the bench, Icarus) for .ci/run's table (a report figure)
times > "$OUT/times.txt"   # not `times | awk`: a pipeline's subshell has no children of its own
awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "bench_cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$OUT/times.txt"
exit "$st"

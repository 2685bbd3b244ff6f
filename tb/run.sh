#!/usr/bin/env bash
# lane_ctrl: lint (verilator -Wall), synthesis without latches (yosys, read_slang), and the
# Verilator bench. Builds into build/logic/. Prints the bench's `# case` lines, `cases = N` and
# `failures = N`. Exits non-zero only if the lint, the synthesis or the bench could not build or run;
# a missed case is a figure (failures), not an exit status.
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
"$OUT/obj/tb_lane_ctrl" || st=$?
# this bench's CPU (its children: Verilator, Yosys, the bench) for .ci/run's table (a report figure)
times | awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "bench_cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }'
exit "$st"

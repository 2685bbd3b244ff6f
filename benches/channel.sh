#!/usr/bin/env bash
# Bench "channel": the SPICE channel against the C++ RLGC model.
#  - regenerates the SPICE channel and checks it equals the committed tests/cases/channel.sp;
#  - .ac: |S21| of the SPICE channel between 100 ohm differential terminations -> loss_5ghz_db;
#  - .tran: a single 100 ps bit (25 ps 20-80 % edges, 1.6 V open-circuit differential) through
#    the whole fixture (TX 50 ohm per side, 100 nF per leg, channel, 200 fF pad per side, 100 ohm
#    termination), compared with the model's FFT pulse in absolute time from the TX edge
#    -> pulse_error_pct (% of the model's cursor peak).
# Runs in the project root; works in $SIGNOFF_DIR (build/work/chan/bench when run by hand).
# Prints only "name = number" lines on stdout; exits non-zero if anything fails.
set -euo pipefail

root=$(pwd)
make -s model
dir=${SIGNOFF_DIR:-build/work/chan/bench}
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
export PDK=ihp-sg13g2
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
bin=$root/build/bin

fail() { echo "channel.sh: $*" >&2; exit 1; }

# 1. the SPICE channel, regenerated, must be the committed one
"$bin/chan_gen" -o "$dir/channel.sp" --model-csv "$dir/model_loss.csv" > "$dir/chan_gen.log"
cmp -s "$dir/channel.sp" "$root/tests/cases/channel.sp" ||
    fail "tests/cases/channel.sp differs from what chan_gen makes: rerun build/bin/chan_gen -o tests/cases/channel.sp"

# 2. the TX pulse: bits 0 1 0 0, bit 1's rising edge (50 %) at 200 ps
"$bin/tx_pwl" --pattern pulse --nbits 4 --pulse-at 1 --ui 100 --edge 25 --vppd 1.6 --vdc 0 --t0 100 \
    -o "$dir/tx_pulse.inc" --bits "$dir/tx_pulse_bits.txt"
t0=$(awk '$1 == "1" && $2 == "1" { print $3 }' "$dir/tx_pulse_bits.txt")
[ -n "$t0" ] || fail "no pulse bit in tx_pulse_bits.txt"

cd "$dir"
rm -f chan_ac.dat chan_pulse.dat

cat > channel_ac.sp <<'DECK'
* channel bench, ac: S21 of the SPICE channel between 100 ohm differential terminations
.include channel.sp
VSP sp 0 dc 0 ac 0.5
VSN sn 0 dc 0 ac 0.5 180
RSP sp inp 50
RSN sn inn 50
XCH inp inn outp outn channel
RLP outp 0 50
RLN outn 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 50 MHz steps: 5 GHz is a point of the sweep
ac lin 600 50meg 30g
let s21db = db(2*(v(outp)-v(outn)))
wrdata chan_ac.dat s21db
quit
.endc
.end
DECK

cat > channel_tran.sp <<'DECK'
* channel bench, tran: one bit through TX, AC caps, channel, pad and termination
.include channel.sp
.include tx_pulse.inc
* TX: 50 ohm per side (100 ohm differential source)
RTXP TXP txp1 50
RTXN TXN txn1 50
* AC coupling, 100 nF per leg (F2)
CACP txp1 chp 100n
CACN txn1 chn 100n
XCH chp chn padp padn channel
* pad + ESD, 200 fF per side
CPADP padp 0 200f
CPADN padn 0 200f
* receiver termination, 100 ohm differential to a common mode of VCC - 0.65 V
RTP padp vcm 50
RTN padn vcm 50
VCM vcm 0 1.85
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 10.2n 0 1p
let vd = v(padp)-v(padn)
wrdata chan_pulse.dat vd
quit
.endc
.end
DECK

for deck in channel_ac channel_tran; do
    ngspice -b "$deck.sp" > "$deck.log" 2>&1 || fail "ngspice $deck failed (see $dir/$deck.log)"
    if grep -qiE '^ *error|fatal|aborted|timestep too small' "$deck.log"; then
        fail "ngspice $deck reported an error (see $dir/$deck.log)"
    fi
done
[ -s chan_ac.dat ] || fail "no ac data"
[ -s chan_pulse.dat ] || fail "no transient data"

"$bin/chan_gen" --ac chan_ac.dat --csv channel_loss.csv > chan_ac.log
"$bin/chan_pulse_check" --data chan_pulse.dat --t0 "$t0" --ui 100 --edge 25 --height 1.6 \
    --csv channel_pulse.csv > chan_pulse.log

get() { awk -v k="$1" '$1 == k && $2 == "=" { print $3 }' "$2"; }
loss=$(get spice_loss_5ghz_db chan_ac.log)
err=$(get pulse_error_pct chan_pulse.log)
[ -n "$loss" ] && [ -n "$err" ] || fail "missing figures"

echo "loss_5ghz_db = $loss"
echo "pulse_error_pct = $err"
echo "model_loss_5ghz_db = $(get model_loss_5ghz_db chan_ac.log)"
echo "delay_ns = $(get model_cursor_time_ns chan_pulse.log)"
echo "spice_delay_ns = $(get spice_cursor_time_ns chan_pulse.log)"
echo "cursor_peak_mv = $(get model_cursor_peak_mv chan_pulse.log)"
echo "spice_cursor_peak_mv = $(get spice_cursor_peak_mv chan_pulse.log)"
echo "h1_mv = $(get model_h1_mv chan_pulse.log)"
echo "hm1_mv = $(get model_hm1_mv chan_pulse.log)"

# plot of the loss (model and ngspice), when gnuplot is installed
if command -v gnuplot > /dev/null; then
    gnuplot -e "csv='channel_loss.csv'; png='channel_loss.png'" "$root/benches/plot_channel.gp" ||
        echo "channel.sh: plot failed (not a figure of the bench)" >&2
fi

# this bench's CPU (its children) for .ci/run's table of CPU-minutes per bench (a report figure)
times | awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "bench_cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }'

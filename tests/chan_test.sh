#!/usr/bin/env bash
# Quick self-test of the channel programs (chan_gen, tx_pwl, chan_pulse_check); < 30 s.
# Run from the project root: bash tests/chan_test.sh. Exits non-zero on the first failure.
set -euo pipefail
make -s model
bin=build/bin
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
fail() { echo "chan_test: FAIL: $*" >&2; exit 1; }
get() { awk -v k="$1" '$1 == k && $2 == "=" { print $3 }' "$2"; }
inrange() { awk -v x="$1" -v lo="$2" -v hi="$3" 'BEGIN { exit !(x != "" && x >= lo && x <= hi) }'; }

# PRBS7: period 127, recurrence b[n] = b[n-6] ^ b[n-7], 64 ones a period
$bin/tx_pwl --pattern prbs7 --nbits 300 --seed 0x55 -o "$tmp/p7.inc" --bits "$tmp/p7.txt"
awk '!/^#/ { b[n++] = $2 } END {
  for (i = 7; i < n; i++) if (b[i] != (b[i-6] + b[i-7]) % 2) exit 1
  for (i = 0; i + 127 < n; i++) if (b[i] != b[i+127]) exit 2
  for (i = 0; i < 127; i++) s += b[i]; if (s != 64) exit 3 }' "$tmp/p7.txt" || fail "prbs7 sequence"
# PRBS31: recurrence b[n] = b[n-28] ^ b[n-31]; all-zero seed replaced
$bin/tx_pwl --pattern prbs31 --nbits 400 --seed 0 -o "$tmp/p31.inc" --bits "$tmp/p31.txt"
awk '!/^#/ { b[n++] = $2 } END { for (i = 31; i < n; i++) if (b[i] != (b[i-28] + b[i-31]) % 2) exit 1
  for (i = 0; i < n; i++) s += b[i]; if (s == 0) exit 2 }' "$tmp/p31.txt" || fail "prbs31 sequence"
# literal pattern, start times, PWL sources
$bin/tx_pwl --pattern 0110 --nbits 6 --t0 300 -o "$tmp/l.inc" --bits "$tmp/l.txt"
[ "$(awk '!/^#/ { printf "%s", $2 }' "$tmp/l.txt")" = "011001" ] || fail "literal pattern"
awk '!/^#/ && $1 == 2 { exit !($3 > 4.999e-10 && $3 < 5.001e-10) }' "$tmp/l.txt" || fail "bit start times"
grep -q '^VTXP TXP 0 PWL(' "$tmp/l.inc" && grep -q '^VTXN TXN 0 PWL(' "$tmp/l.inc" || fail "PWL sources"
# first edge: bit 1 rises at 400 ps, 0-100 % over 41.667 ps, +-0.4 V a side
grep -q '^+ 379.167p -0.4 420.833p 0.4$' "$tmp/l.inc" || fail "edge of the PWL"

# chan_gen: the committed SPICE channel, the fitted loss, the SPICE form's fit
$bin/chan_gen -o "$tmp/channel.sp" > "$tmp/gen.log"
cmp -s "$tmp/channel.sp" tests/cases/channel.sp || fail "tests/cases/channel.sp is not chan_gen's output"
inrange "$(get model_loss_5ghz_db "$tmp/gen.log")" 15.99 16.01 || fail "model loss at 5 GHz"
inrange "$(get spice_form_loss_5ghz_db "$tmp/gen.log")" 15.5 16.5 || fail "SPICE form loss at 5 GHz"
inrange "$(get spice_form_pulse_error_pct "$tmp/gen.log")" 0 1 || fail "SPICE form pulse fit"
inrange "$(get elements_per_side "$tmp/gen.log")" 1 200 || fail "element count"
grep -qiE 'ltra|txl|cpl| eq |^o' "$tmp/channel.sp" && fail "forbidden element or net in channel.sp"
[ "$(grep -c '^\.subckt channel INP INN OUTP OUTN$' "$tmp/channel.sp")" = 1 ] || fail "subckt line"

# chan_pulse_check: a zero response is 100 % off; the model's own pulse is 0 % off
awk 'BEGIN { print " time vd"; for (i = 0; i <= 8000; i++) printf "%.6e %.6e\n", i * 1e-12, 0 }' > "$tmp/zero.dat"
$bin/chan_pulse_check --data "$tmp/zero.dat" --t0 100e-12 --csv "$tmp/cmp.csv" > "$tmp/c0.log"
inrange "$(get pulse_error_pct "$tmp/c0.log")" 99.9 100.1 || fail "checker on a zero response"
inrange "$(get model_cursor_time_ns "$tmp/c0.log")" 3.3 3.6 || fail "model flight time"
awk -F, 'NR > 1 { printf "%.9e %.9e\n", $1 * 1e-9 + 100e-12, $3 * 1e-3 }' "$tmp/cmp.csv" |
    sed '1i time vd' > "$tmp/self.dat"
$bin/chan_pulse_check --data "$tmp/self.dat" --t0 100e-12 > "$tmp/c1.log"
inrange "$(get pulse_error_pct "$tmp/c1.log")" 0 0.05 || fail "checker on the model's own pulse"
echo "chan_test: PASS"

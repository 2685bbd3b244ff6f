#!/usr/bin/env bash
# Tests of the link model: the C++ checks of its pieces (build/bin/link_test: ideal channel,
# the loop against a known h1, training by the Verilated lane_ctrl on tests/cases/blocks_typ,
# margin against loss), then one link_model run on tests/cases/blocks_typ whose output must be
# `name = number` and `# ...` lines only and carry every figure of the interface.
# Prints PASS:/FAIL: lines; exits non-zero on any failure.
set -uo pipefail
cd "$(dirname "$0")/.."
make -s model || { echo "FAIL: make model"; exit 1; }
fail=0
./build/bin/link_test tests/cases/blocks_typ || fail=1
out=$(mktemp)
trace=$(mktemp)
# the eye on a TX bit file with long runs (T4): PRBS31 bits 214..323 from tx_pwl's default state (a run of
# 24 ones and one of 21 zeros), measured from 30 UI after the first bit
long=$(mktemp)
./build/bin/tx_pwl --pattern prbs31 --seed 1879281208 --nbits 110 -o /dev/null --bits "$long" >/dev/null
./build/bin/link_model --blocks tests/cases/blocks_typ --bits 20000 --no-reach --ctle-5g 3 --trace "$trace" \
  --long-bits "$long" --long-from 3.2e-9 >"$out"
rc=$?
if [ "$rc" = 0 ]; then echo "PASS: link_model exits 0 on tests/cases/blocks_typ"; else echo "FAIL: link_model exited $rc"; fail=1; fi
bad=$(grep -v -E '^# |^[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eE]+$' "$out" | head -3)
if [ -z "$bad" ]; then echo "PASS: link_model prints only name = number and # lines"; else echo "FAIL: unparsed lines: $bad"; fail=1; fi
for k in ctle_code tap_code lat_code err_code ofs_code lat_ps h1_tapoff_mv h1_residual_mv sum_cursor_mv \
         hmargin_10g_ui det_eye_width_10g_ui slope_10g_mv_per_ps sum_noise_mv bits_10g hmargin_5g_ui \
         ctle_code_5g bits_5g; do
  if ! grep -q "^$k = " "$out"; then echo "FAIL: link_model printed no $k"; fail=1; fi
done
for k in eye_long_height_mv eye_long_width_ui eye_long_h1_mv eye_long_sum_cursor_mv; do
  if ! grep -q "^$k = " "$out"; then echo "FAIL: link_model --long-bits printed no $k"; fail=1; fi
done
[ "$fail" = 0 ] && echo "PASS: link_model prints every figure of the interface (reach and eye height by option)"
# E's law (the error path's block run, T1): the model's own LMS gradient and E's split hit rates
for k in lms_gradient_tapm4 lms_gradient_tap0 lms_gradient_tapp4 e_hit_rate_after1 e_hit_rate_after0 lms_zero_found; do
  if ! grep -q "^$k = " "$out"; then echo "FAIL: link_model printed no $k"; fail=1; fi
done
grep -q "^lms_gradient_tap0 = " "$out" && echo "PASS: link_model prints its LMS gradient at the trained tap and +-4, and E's split hit rates"
# no silent default: a block directory without err_path.csv, or without err_sample_offset_ps, is refused
nodir=$(mktemp -d)
cp tests/cases/blocks_typ/*.csv tests/cases/blocks_typ/figures.txt "$nodir"/
rm "$nodir/err_path.csv"
msg=$(./build/bin/link_model --blocks "$nodir" --bits 2000 --no-5g --no-reach 2>&1 >/dev/null); rc=$?
if [ "$rc" = 2 ] && echo "$msg" | grep -q "err_path.csv"; then echo "PASS: a block directory without err_path.csv is refused"
else echo "FAIL: a block directory without err_path.csv: exit $rc ($msg)"; fail=1; fi
cp tests/cases/blocks_typ/err_path.csv "$nodir"/
grep -v "^err_sample_offset_ps" tests/cases/blocks_typ/figures.txt >"$nodir/figures.txt"
msg=$(./build/bin/link_model --blocks "$nodir" --bits 2000 --no-5g --no-reach 2>&1 >/dev/null); rc=$?
if [ "$rc" = 2 ] && echo "$msg" | grep -q "err_sample_offset_ps"; then echo "PASS: a block directory without err_sample_offset_ps is refused"
else echo "FAIL: a block directory without err_sample_offset_ps: exit $rc ($msg)"; fail=1; fi
rm -rf "$nodir"
# tests/cases/blocks_typ has no sum_compress.csv: the model says it falls back to the curve
if grep -q "^# sum_compression = curve" "$out"; then echo "PASS: link_model names the curve on a block directory without sum_compress.csv"
else echo "FAIL: link_model did not name its compression (curve) on tests/cases/blocks_typ"; fail=1; fi
if [ "$(head -1 "$trace")" = "word,ofs_code,tap_code,lat_code,err_code,latency_score,state" ] && [ "$(wc -l <"$trace")" -gt 10 ]; then
  echo "PASS: training trace CSV written"
else
  echo "FAIL: training trace CSV"; fail=1
fi
rm -f "$out" "$trace" "$long"
exit $fail

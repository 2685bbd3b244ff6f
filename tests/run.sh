#!/usr/bin/env bash
# The project's tests: the C++ programs' own tests (channel, measurement, link model), then the whole sign-off of the lane.
# Only SIGNOFF PASS is signed off; SIGNOFF OPEN (exit 0) means every failing row is in
# signoff/pending; SIGNOFF FAIL or ERROR fails the tests.
set -uo pipefail
cd "$(dirname "$0")/.."
passed=0; failed=0
step() {
  echo "== $1"
  if bash -c "$2"; then passed=$((passed + 1)); else echo "FAILED: $1"; failed=$((failed + 1)); fi
}
step "channel programs" "bash tests/chan_test.sh"
step "measurement programs" "bash tests/measure_test.sh"
step "DC-figure reader" "python3 tests/dc_reader_test.py"
step "link model" "bash tests/model_test.sh"
step "signoff run signoff/lane.toml" "set -o pipefail; mkdir -p build; signoff run signoff/lane.toml 2>&1 | tee build/signoff.log"
echo "$passed passed, $failed failed"
[ "$failed" = 0 ]

#!/usr/bin/env bash
# Everything CI runs, in order: build from source, the project's own tests, then `signoff run`
# whole on each configuration in signoff/ (the sequencer's Icarus benches are its bench logic),
# and the pending list. Each step is counted; the last line is 'N passed, N failed'.
set -u
cd "$(dirname "$0")/.."
passed=0; failed=0
count() {  # count NAME STATUS: one step's verdict
  if [ "$2" -eq 0 ]; then passed=$((passed + 1)); echo "PASS: $1"; else failed=$((failed + 1)); echo "FAIL: $1"; fi
}
step() {
  local name=$1; shift
  echo "=== $name"
  "$@"
  count "$name" $?
}
step "build from source" make all
step "unit tests (tools)" python3 -m unittest discover -s tests -p 'test_*.py' -v

# signoff/lessflip.toml holds the whole-macro and slice benches: four runs at a time, since a
# whole-macro run holds 4.1 GB (the kit's transistor models are copied for each of its 6500
# devices) and five of them with the rest overran 24 GB. Each of its heavy runs takes four
# ngspice threads, idle ones asleep (the Makefile's OMP_WAIT_POLICY), so they use the cores that
# four runs alone leave free. The other configurations run beside it, one after another:
# signoff/strike_busy.toml first, two runs at a time (1.6 GB a run; with lessflip's four
# whole-macro runs 20 GB in all), since its five corners are the longest after lessflip's own
# (about 90 minutes one at a time on the slower machine); then the drawn blocks', two runs at a
# time (signoff/core.toml: 0.4 GB at its largest process, Magic's and KLayout's checks;
# signoff/macro.toml: the whole drawn macro's checks, then one run of its extraction, 4.2 GB, with
# lessflip's four whole-macro runs about 21 GB in all), never beside strike_busy's runs. Each
# configuration's output goes to its own log, printed whole when it ends; its verdict is
# signoff's exit status (SIGNOFF OPEN exits 0 while every miss is on the pending list).
# signoff/lessflip.cells.toml is not a configuration: the models configurations include it.
logs=build/ci
mkdir -p "$logs"
heavy=signoff/lessflip.toml
echo "=== signoff run $heavy (in the background, -j 4)"
signoff run "$heavy" -j 4 > "$logs/lessflip.log" 2>&1 &
heavy_pid=$!
first=signoff/strike_busy.toml
first_done=
for config in "$first" signoff/*.toml; do
  case "$config" in *.limits.toml|*.cells.toml|"$heavy") continue ;; esac
  # the first runs once (the glob lists it again)
  if [ "$config" = "$first" ]; then
    [ -n "$first_done" ] && continue
    first_done=1
  fi
  name=$(basename "$config" .toml)
  jobs=2
  echo "=== signoff run $config (beside $heavy, -j $jobs)"
  signoff run "$config" -j "$jobs" > "$logs/$name.log" 2>&1
  status=$?
  cat "$logs/$name.log"
  count "signoff run $config" $status
done
wait "$heavy_pid"
status=$?
echo "=== signoff run $heavy (its output)"
cat "$logs/lessflip.log"
count "signoff run $heavy" $status

echo "=== signoff/pending (open rows, parts not yet built)"
cat signoff/pending
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]

#!/usr/bin/env bash
# Runs every bench at the typical corner and prints one results table.
# A missed limit is marked in the table; only a bench that gives no figure fails.
set -u
cd "$(dirname "$0")/.."
out=build/typical
mkdir -p "$out"

run_bench() {
  local bench=$1 log=$out/$1.log samples="--samples 0"
  # the comparator's row is a sigma over its own ten seeds; other mismatch runs are left out
  [ "$bench" = comparator ] && samples=""
  if signoff sim signoff/tether_guard.toml "$bench" --corner tt $samples \
      --out "$out/$bench" > "$log" 2>&1; then
    echo "$bench: done, every row met"
  elif grep -q "not measured" "$log" || [ "$(wc -l < "$out/$bench/spec/table.md" 2>/dev/null || echo 0)" -le 2 ]; then
    echo "$bench: could not run, see $log"
    return 1
  else
    echo "$bench: done, a row missed its limit"
  fi
}
export -f run_bench
export out

# BENCHES, FOUR AT A TIME
printf '%s\n' "$@" | xargs -P 4 -I{} bash -c 'run_bench {}'
status=$?

# TABLE IN BENCH ORDER
echo
echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
echo "|---|---|---|---|---|---|---|---|"
for bench in "$@"; do
  [ -s "$out/$bench/spec/table.md" ] && tail -n +3 "$out/$bench/spec/table.md"
done
exit $status

#!/usr/bin/env bash
# ==============================================================================
# crossings.sh - shortest bench runs at the range crossings
# ==============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."
signoff=${SIGNOFF:-signoff}
out=build/crossings
mkdir -p "$out"

# corner and its temperature, which the wake rows would otherwise sweep
crossings="ss_cold:-40 ff_low_hot:85 ff_cold:-40 sf_cold:-40 fs_high_hot:85"
passives="ss_low_rc:85 ff_high_rc:85"

jobs=()
for entry in $crossings; do
  corner=${entry%%:*} temp=${entry##*:}
  for bench in read sleep_entry sleep_read sleep capture setup snm write; do
    jobs+=("$bench $corner --samples 0")
  done
  jobs+=("offset $corner --samples 2" "pattern $corner --samples 0 --at half=0")
  jobs+=("wake $corner --samples 0 --at temp=$temp" "wake_stopped $corner --samples 0 --at temp=$temp")
done
for entry in $passives; do
  corner=${entry%%:*} temp=${entry##*:}
  jobs+=("read $corner --samples 0" "wake $corner --samples 0 --at temp=$temp")
done

# one ngspice thread a run, eight runs at a time
printf '%s\n' "${jobs[@]}" | xargs -P "${CROSSING_JOBS:-8}" -L 1 bash -c '
  bench=$0 corner=$1; shift
  '"$signoff"' sim sweeps/crossings.toml "$bench" --corner "$corner" -j 1 "$@" \
    --out '"$out"'/$corner-$bench > '"$out"'/$corner-$bench.log 2>&1
  echo "$corner $bench: exit $?"'

# every figure printed, one line a run
grep -H " = \|row \|[a-z_]* [a-z_]*: " "$out"/*.log > "$out"/figures.txt || true

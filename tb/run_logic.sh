#!/usr/bin/env bash
set -euo pipefail

out=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
limit=300   # s
mkdir -p "$out"

fail() {
  echo "run_logic: $*" >&2
  exit 1
}

for tool in iverilog vvp timeout; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
{ iverilog -V 2>&1 | sed -n 1p; vvp -V 2>&1 | sed -n 1p; } > "$out/icarus.version"

failures=0
unknowns=0

for bench in vband_cal_tb vband_cal_reset_tb; do
  image=$out/$bench.vvp
  log=$out/$bench.log

  # COMPILE
  # Icarus skips some constructs it does not support with only a warning or a 'sorry',
  # so any compiler message stops the run.
  if ! iverilog -g2012 -Wall -I tb -o "$image" rtl/vband_cal.sv "tb/$bench.sv" \
      > "$out/$bench.compile.log" 2>&1 || [ -s "$out/$bench.compile.log" ]; then
    cat "$out/$bench.compile.log" >&2
    fail "$bench does not compile cleanly"
  fi

  # SIMULATE
  # The time-out only stops a hung simulator. Both benches finish in well under a second.
  status=0
  timeout "$limit" vvp -n "$image" > "$log" 2>&1 || status=$?

  # SUMMARY
  passed=$(sed -nE 's/^([0-9]+) passed, [0-9]+ failed$/\1/p' "$log")
  failed=$(sed -nE 's/^[0-9]+ passed, ([0-9]+) failed$/\1/p' "$log")
  unknown=$(sed -nE 's/^reset_unknowns = ([0-9]+)$/\1/p' "$log")
  errors=$(grep -c '^ERROR:' "$log" || true)

  case $status in
    0 | 1) ;;
    124) fail "$bench timed out after $limit s ($log)" ;;
    *) fail "$bench stopped with exit status $status ($log)" ;;
  esac
  for value in "$passed" "$failed" "$unknown"; do
    [[ $value =~ ^[0-9]+$ ]] || fail "$bench printed no single summary ($log)"
  done
  [ "$passed" -gt 0 ] || fail "$bench passed no check ($log)"

  # vvp exits with 1 after a failed check and also after $fatal, which leaves no summary.
  if [ "$status" -eq 1 ] && [ "$failed" -eq 0 ]; then
    fail "$bench exited with status 1 and no failed check ($log)"
  fi
  if [ "$status" -eq 0 ] && [ "$failed" -gt 0 ]; then
    fail "$bench exited with status 0 after $failed failed checks ($log)"
  fi

  grep -E '^(FAIL|ERROR|UNKNOWN)' "$log" | head -n 20 >&2 || true

  failures=$((failures + failed + errors))
  unknowns=$((unknowns + unknown))
done

echo "failures = $failures"
echo "reset_unknowns = $unknowns"

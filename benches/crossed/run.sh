#!/bin/bash
# Runs each block's shortest bench once at each crossed corner of benches/crossed/crossed.toml,
# one ngspice at a time, and keeps each run's output in build/crossed/CORNER/BENCH/ (run.log: what
# signoff printed; cpu.txt: user and system seconds). Arguments narrow the run:
#   benches/crossed/run.sh [CORNER ...] [-- BENCH ...]
# Exit status 1 if any run failed, printed no figures or missed a row that holds at its corner: a
# run that fails is reported, never skipped.
set -u
CONFIG=benches/crossed/crossed.toml
CORNERS=(x_slow_cold_hv x_fast_hot_lv x_ffmos_slowcml x_ssmos_fastcml x_sf_cold_lv x_fs_hot_lv x_tt_pwcs x_tt_pbcs)
BENCHES=(backend sidedemux pi latch ctle)
pick=()
while [ $# -gt 0 ] && [ "$1" != "--" ]; do pick+=("$1"); shift; done
[ ${#pick[@]} -gt 0 ] && CORNERS=("${pick[@]}")
if [ "${1:-}" = "--" ]; then shift; [ $# -gt 0 ] && BENCHES=("$@"); fi
failed=0
for corner in "${CORNERS[@]}"; do
  for bench in "${BENCHES[@]}"; do
    out=build/crossed/$corner/$bench
    rm -rf "$out"; mkdir -p "$out"
    # the latch bench runs without mismatch at a crossed corner (signoff sim takes --samples 0, or 2
    # or more)
    extra=()
    [ "$bench" = latch ] && extra=(--samples 0)
    /usr/bin/time -f "%U %S" -o "$out/cpu.txt" \
      signoff sim -j 1 --out "$out/signoff" "${extra[@]}" "$CONFIG" "$bench" --corner "$corner" > "$out/run.log" 2>&1
    rc=$?
    cpu=$(awk '{printf "%.0f", $1 + $2}' "$out/cpu.txt" 2>/dev/null)
    if [ $rc -ne 0 ] || ! grep -q "^$bench $corner" "$out/run.log"; then
      echo "FAILED $corner $bench (exit $rc, ${cpu:-?} s): see $out/run.log"
      failed=1
    elif grep -q "^ *row [a-z0-9_]*, " "$out/run.log" && grep "^ *row [a-z0-9_]*, " "$out/run.log" | grep -qv "^ *row [a-z0-9_]*, met "; then
      echo "MISSED A ROW $corner $bench (${cpu} s CPU): see $out/run.log"
      failed=1
    else
      echo "ran $corner $bench (${cpu} s CPU)"
    fi
    grep -v "^Not a sign-off" "$out/run.log" | sed 's/^/  /'
  done
done
exit $failed

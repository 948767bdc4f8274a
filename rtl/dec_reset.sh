#!/bin/sh
# The sinc3 decimator's reset test (rtl/dec_reset.sv) in Icarus.
# Usage, from the project's root:  rtl/dec_reset.sh [-o DIR]
#   DIR   build folder: $SIGNOFF_DIR under signoff, else build/dec_reset
# Prints unknowns = N and cycles = M; exits non-zero if the test could not build or run.
set -eu
out=${SIGNOFF_DIR:-build/dec_reset}
if [ "${1:-}" = "-o" ]; then out=$2; shift 2; fi
rtl=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -o "$out/dec_reset.vvp" "$rtl/sinc3.sv" "$rtl/dec_reset.sv" > "$out/dec_reset.build.log" 2>&1 \
    || { cat "$out/dec_reset.build.log" >&2; echo "dec_reset: Icarus build failed" >&2; exit 1; }
vvp -n "$out/dec_reset.vvp" > "$out/dec_reset.log" 2>&1 || { cat "$out/dec_reset.log"; exit 1; }
cat "$out/dec_reset.log"
grep -q '^cycles = [1-9]' "$out/dec_reset.log" || { echo "dec_reset: no cycle count" >&2; exit 1; }

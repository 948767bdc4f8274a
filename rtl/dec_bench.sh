#!/bin/sh
# The sinc3 decimator's self-checking bench (rtl/dec_bench.sv) under Verilator.
# Usage, from the project's root:  rtl/dec_bench.sh [-o DIR] [BITFILE ...]
#   DIR       build and run folder: $SIGNOFF_DIR under signoff, else build/dec_bench
#   BITFILE   a bitstream, one '0' or '1' character per clock (the loop model's +bits file);
#             each is checked after the bench's own streams
# Prints failures = N and words = M; exits non-zero if the bench could not build or run.
set -eu
out=${SIGNOFF_DIR:-build/dec_bench}
if [ "${1:-}" = "-o" ]; then out=$2; shift 2; fi
rtl=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out"
verilator --binary -j 2 -Wno-fatal --top-module dec_bench -Mdir "$out/dec_bench.obj" \
    "$rtl/sinc3.sv" "$rtl/dec_bench.sv" > "$out/dec_bench.build.log" 2>&1 \
    || { cat "$out/dec_bench.build.log" >&2; echo "dec_bench: Verilator build failed" >&2; exit 1; }
i=0
args=""
for f in "$@"; do
    [ -r "$f" ] || { echo "dec_bench: can't read $f" >&2; exit 1; }
    args="$args +bits$i=$f"
    i=$((i + 1))
done
# shellcheck disable=SC2086
exec "$out/dec_bench.obj/Vdec_bench" +verilator+quiet $args

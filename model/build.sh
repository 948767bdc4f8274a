#!/bin/sh
# model/build.sh OUTDIR: the loop model (model/loop_params.sv, loop.sv, top.sv) with the decimator
# rtl/sinc3.sv, built by Verilator into OUTDIR; the program is OUTDIR/loop_model. Nothing is written
# into the source tree. SINC3=FILE builds with another decimator source (the same ports).
# Run, e.g.:
#   OUTDIR/loop_model +params=run.params +bits=bits.txt +words=words.txt
set -eu
out=${1:?usage: model/build.sh OUTDIR}
here=$(cd "$(dirname "$0")" && pwd)
sinc3=${SINC3:-$here/../rtl/sinc3.sv}
test -f "$sinc3" || { echo "build.sh: no decimator source $sinc3" >&2; exit 1; }
mkdir -p "$out"
# the generated code at -O2 (Verilator's default, -Os, ran 2^14 words in 5.6 s against 5.0 s at -O2)
verilator --binary --timing --no-sched-zero-delay -O3 -j 2 --top-module top --timescale 1ns/1ps \
    -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O0 OPT_GLOBAL=-O2" \
    --Mdir "$out" -o loop_model \
    "$here/loop_params.sv" "$here/loop.sv" "$sinc3" "$here/top.sv" > "$out/build.log" 2>&1 \
    || { cat "$out/build.log" >&2; exit 1; }
test -x "$out/loop_model" || { cat "$out/build.log" >&2; exit 1; }

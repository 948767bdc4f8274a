#!/bin/sh
# dec_bench (signoff) with the loop model's bitstream: builds the model (model/build.sh) with its
# ideal defaults (model/loop_params.sv: the loop of spice/params.spice with ideal op-amps, no noise),
# runs a -3 dBFS 1 kHz sine (17.68 mV of the 25 mV full scale) for 2^17 clocks, and gives its
# bitstream to rtl/dec_bench.sh after the bench's own streams. Run from the project's root.
set -eu
out=${SIGNOFF_DIR:-build/dec_bench}
mkdir -p "$out"
sh model/build.sh "$out/model" || { echo "dec_bench: the loop model did not build" >&2; exit 1; }
"$out/model/loop_model" +vin_dc=0 +vin_amp=0.01768 +vin_f=1e3 +nclk=131072 \
    +bits="$out/model_sine.bits" +verilator+quiet > "$out/model_sine.log" 2>&1 \
    || { cat "$out/model_sine.log" >&2; echo "dec_bench: the loop model's run failed" >&2; exit 1; }
exec sh rtl/dec_bench.sh -o "$out" "$out/model_sine.bits"

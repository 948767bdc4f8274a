#!/bin/sh
# model/example.sh OUTDIR [PARAMS]: builds the loop model into OUTDIR and runs it twice, with the
# parameter file PARAMS (as model/loop_params.sv reads it) or the ideal loop: +10 mV DC for 320 clocks,
# printing the specification's bitstream mean (python/meret/mean.py), and a -3 dBFS 1 kHz sine for
# 2^14 + 8 words, printing the in-band SNDR of the last 2^14 (python/meret/sndr.py). Needs numpy.
set -eu
out=${1:?usage: model/example.sh OUTDIR [PARAMS]}
here=$(cd "$(dirname "$0")" && pwd)
params=
if [ $# -ge 2 ]; then params="+params=$(cd "$(dirname "$2")" && pwd)/$(basename "$2")"; fi
"$here/build.sh" "$out"
PYTHON=${PYTHON:-python3}
case $PYTHON in /*) ;; */*) PYTHON=$PWD/$PYTHON ;; esac
cd "$out"
export PYTHONPATH="$here/../python${PYTHONPATH:+:$PYTHONPATH}"

./loop_model $params +vin_dc=0.01 +vin_amp=0 +nclk=320 +bits=dc.bits +verilator+quiet > dc.log
grep ' = ' dc.log
"$PYTHON" -c "from meret.mean import bitstream_mean
print('mean = %.5f' % bitstream_mean([int(b) for b in open('dc.bits').read().strip()]))"

# 17.68 mV is -3 dBFS of the 25 mV full scale; words at fclk / 64
./loop_model $params +vin_dc=0 +vin_amp=0.01768 +vin_f=1e3 +nclk=$((64 * (16384 + 8))) \
    +bits=sine.bits +words=sine.words +verilator+quiet > sine.log
grep ' = ' sine.log
fclk=6.5e6
if [ -n "$params" ]; then fclk=$(awk '$1 == "fclk" {print $2}' "${params#+params=}"); fi
"$PYTHON" -m meret.sndr sine.words --fs "$(awk "BEGIN{print $fclk / 64}")" --skip 8

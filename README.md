# meret-shunt

meret-shunt is analog IP for SKY130: a 1.8 V continuous-time, second-order, single-bit delta-sigma
modulator (CIFB, NRZ DAC pulse from 0.5 to 1.5 clock, 6.5 MHz) with a production test mode, the
current-sense ADC of a power-management chip's fuel gauge. It reads a ±20 mV low-side shunt, common
mode within 50 mV of ground, across 100 Hz to 10 kHz; ±25 mV of input is full scale (a bitstream mean
of ±1). Full scale is set by resistor ratios: a bias loop forces VREF/2 across 48 units of the input
resistor's own res_high_po unit plus 48 replicas of the input switch, and DAC1's sources are copies of
that loop's reference unit, so full scale = 2·(VREF/2)/48 = 25 mV whatever the sheet resistance, the
switch resistance or the temperature. Supply 1.62 to 1.98 V, −40 to 85 °C; the clock and a 1.2 V
reference come from outside. An overload detector watches the bitstream: after 24 clocks with no
change of the bit it triples every feedback path for 40 clocks, so the loop leaves a railed start or a
surge beyond full scale as a loop at a third of its input would; its output OVL is a port, and the
bitstream is no reading while OVL is high. OTA1 with its CMFB, and DAC1 with the bias's reference unit
that its sources copy, are drawn (Magic, the kit's generators) and simulated extracted in every bench.
The sinc3 decimator and the real-number model are not built yet (see [What is open](#what-is-open)).

```
INP ─SWN─R1─┬──────┐   C1        ┌─R2─┬──────┐   C2        ┌─R3─┬─► COMP ─► RETIME ─┬─► BS
INN ─SWN─R1─┤ OTA1 ├──┤├──       │    │ OTA2 ├──┤├──       │    │  (CLK rising) (CLK falling)
 divider─SWT┘ CMFB │             │    │ CMFB │             │    │
            DAC1 ◄─┴── D,DB      │   DAC2 ◄──┴── D,DB      │   DAC3 ◄── D,DB   OVLD ◄─┘ (D, CLK)
            DACB: while OVL is high, 2 I1, 2 I2, 2 I3 beside DAC1, DAC2, DAC3     └─► OVL
VREF ─► BIAS: OTA forces VREF/2 on 48 R1 units + 48 SWN replicas; DAC1's units sit on its reference's
        gate line (DAC1 holds that reference unit, drawn with its sources); mirrored sinks for
        DAC2, DAC3, DACB and both op-amps; VCM = 0.75·VREF; a level-sensing start-up
```

## Results

@RESULTS@

## Set-up and use

Tools the project needs: **signoff** (the sign-off command: its last line is the verdict, and only
SIGNOFF PASS is signed off), ngspice 45, Magic, netgen and KLayout, the SKY130 kit under `$PDK_ROOT`,
GNU make, patch, and Python 3 with its venv module. On a fresh machine:

    make          # the layouts, then the whole modulator at the typical corner: its bitstream mean and supply current
    make check    # the layouts, the tests, `signoff run` on every configuration in signoff/, then signoff/pending

Both make the project's virtual environment (`build/venv`, from `requirements.txt`) on first use and
put it first on PATH, signoff's post scripts included. `.ci/run` installs only what the system lacks
and calls `make check`. While designing, one bench at one corner: `make bench B=ota1_loop C=ss_cold`,
or `signoff sim signoff/meret_shunt.toml BENCH --corner tt`. `make params` regenerates
`spice/params.spice` from the loop solver; `make blocks` runs the block benches at the three corners;
`make crossings`, `make recovery` and `make testmode-change` are runs outside CI whose results the
design notes record.

## What is where

- `python/meret/solver.py`: the loop solver (impulse invariance with the delayed NRZ pulse, "Example of
  CT ΔΣ Modulator", section "Coefficient values": a1 = 4/9, a2 = 4/3, a3 = 11/18; swing scaling; the
  refit for the op-amps as measured). It writes `spice/params.spice` (generated; do not edit).
- `python/meret/mean.py`, `post_mean.py`: the specification's triangle-weighted mean, the flat `early`
  mean of the first 64 window clocks, and the post script of the whole-modulator benches.
- `spice/`: one hand-written subcircuit a block (`bias`, `inmux`, `ota1`, `dac1`, `dacb`, `ota2`,
  `dac2`, `dac3`, `comp`, `retime`, `ovld`) and the top `modulator.spice`, which instantiates them with
  R1, C1, R2, C2, R3.
- `layout/`: `ota1.tcl` and `dac1.tcl` (Magic scripts, `make layout`, GDS into `build/layout/`), and
  the scripts of the PNGs in `doc/`.
- `benches/`: plain ngspice decks, one for each row's bench (the locked rows' mod_dc, mod_range,
  mod_test, ota1_loop, ota1_start, ota2_loop, bias_loop, bias_start, noise, offset; the project's
  mod_adverse, mod_overload, bias_start_cases, comp_offset, ota1_a0, dac1_ratio) and the block benches
  `blk_*`.
- `signoff/meret_shunt.toml` (kind models: every bench, the project's own rows, the faults; it includes
  the copy of the locked limits), `signoff/ota1.toml` and `signoff/dac1.toml` (kind analog: DRC, LVS,
  extraction and one row each), `signoff/crossings/` (the crossing corners, outside CI),
  `signoff/pending` (every open item).
- `tests/`: the Python tests; `tests/faults/`: planted bugs, each a patch applied to a copy (a bias
  start-up slip, a layout slip in `dac1.tcl`, the solver's swapped DAC delay).
- `doc/design_review.rst`: each review finding, its failing case, severity, fix and the test or run
  that covers it. `doc/design-notes.md`: each design failure with its cause and fix, the attempts on
  the noise row and on the overload recovery, the layouts' method, the crossings.

## What is open

`signoff/pending` lists every open item, and `make check` prints it: the noise row (missed by 5 to
10 %), the comparator's inputs above VDD in overload, the overload recovery's hand-off (reviews A1 to
A3), the real-number model, the sinc3 decimator and its flow, the second circuit fault and the logic
fault, the datasheet, and runs not finished in this issue (TEST switched during a run, the recovery
sweep, two block benches at the crossings on the drawn core).

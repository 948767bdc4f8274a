# meret-shunt

meret-shunt is analog IP for SKY130: a 1.8 V continuous-time, second-order, single-bit delta-sigma
modulator (CIFB, NRZ DAC pulse from 0.5 to 1.5 clock, 6.5 MHz) with a production test mode, the
current-sense ADC of a power-management chip's fuel gauge. It reads a ±20 mV low-side shunt, common
mode within 50 mV of ground, across 100 Hz to 10 kHz; ±25 mV of input is full scale (a bitstream mean
of ±1). Full scale is set by resistor ratios: a bias loop forces VREF/2 across 48 units of the input
resistor's own res_high_po unit plus 48 replicas of the input switch, and DAC1's sources are copies of
that loop's reference unit, so full scale = 2·(VREF/2)/48 = 25 mV whatever the sheet resistance, the
switch resistance or the temperature. Supply 1.62 to 1.98 V, −40 to 85 °C; the clock and a 1.2 V
reference come from outside. The sinc3 decimator, the real-number model and the layout are not built
yet (see [What is open](#what-is-open)).

```
INP ─SWN─R1─┬──────┐   C1        ┌─R2─┬──────┐   C2        ┌─R3─┬─► COMP ─► RETIME ─► BS
INN ─SWN─R1─┤ OTA1 ├──┤├──       │    │ OTA2 ├──┤├──       │    │  (CLK rising) (CLK falling)
 divider─SWT┘ CMFB │             │    │ CMFB │             │    │
            DAC1 ◄─┴── D,DB      │   DAC2 ◄──┴── D,DB      │   DAC3 ◄── D,DB
VREF ─► BIAS: OTA forces VREF/2 on 48 R1 units + 48 SWN replicas; DAC1's units sit on its reference's
        gate line; mirrored sinks for DAC2, DAC3 and both op-amps; VCM = 0.75·VREF
```

## Results

Every figure below is from transistors (the schematics in `spice/`, with junction areas and
estimated wire loads; nothing is drawn or extracted yet), from one run of
`signoff run signoff/meret_shunt.toml` in `.ci/run` on a clean clone (signoff 1.6c, 2026-12-23), at
the corners tt (1.8 V, 27 °C),
ss_cold (ss, 1.62 V, −40 °C, R and C high) and ff_hot (ff, 1.98 V, 85 °C, R and C low). Only
SIGNOFF PASS is signed off; this run ends SIGNOFF OPEN, with the items of `signoff/pending` open.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| bitstream mean at +10 mV (ideal 0.4) | 0.38 to 0.42 | 0.3983 | 0.3975 | 0.3979 | met on the schematic; the row asks for the drawn core extracted (open) |
| mean at −20 mV, input CM −50 mV / +50 mV (ideal −0.8) | −0.82 to −0.78 | −0.7981 / −0.7959 | | | met (tt only, as the row says) |
| test-mode mean (ideal 0.500) | 0.48 to 0.52 | 0.4966 | 0.4936 | 0.5010 | met |
| supply current, normal mode, at +10 mV | ≤ 140 µA | 126.4 µA | | | met (tt only, as the row says) |
| OTA1 in its RC loop: phase margin DM / CM | ≥ 55° | 71.4 / 60.6 | 69.4 / 64.0 | 72.2 / 59.5 | met |
| OTA1 CMFB start from each rail: CM error at 5 µs (worse start) | ≤ 10 mV | 0.15 | 2.93 | 3.29 | met |
| OTA2 in its RC loop: phase margin DM / CM | ≥ 55° | 101.4 / 70.6 | 99.1 / 71.1 | 105.3 / 70.6 | met |
| bias loop phase margin | ≥ 55° | 64.3 | 59.9 | 65.5 | met |
| bias start-up: current error 20 µs after a 10 µs ramp | ≤ 1 % | 0.0005 % | 0.0010 % | 0.00001 % | met |
| input noise 100 Hz–10 kHz at 85 °C, DACs held: an estimate from .noise | ≤ 2.0 µVrms | 2.10 | 2.21 | 1.98 | missed at tt and ss_cold (open) |
| offset before trim: σ of 30 mismatch samples, tt | ≤ 2 mV (stretch 1 mV) | 0.212 mV | | | met, and the stretch row |
| model SNDR at −3 dBFS, 1 kHz, 85 °C | ≥ 73 dB (stretch 77) | | | | not built (open) |
| model against transistors: +10 mV mean | ≤ 0.01 | | | | not built (open) |
| decimator: bench failures, reset unknowns, routing violations, setup and hold slack | 0, 0, 0, ≥ 0, ≥ 0 | | | | not built (open) |

One whole-modulator transient (320 clocks after 8 µs of start-up, one thread) took 4 min 34 s at tt
in that run, with eight such transients side by side on 8 cores (the plan allows 6 minutes); the
whole of CI (`.ci/run` on a clean clone: the virtual environment, the tests and `signoff run` on 8
cores) took 5 min 45 s.

## Set-up and use

Tools the project needs: **signoff** (the sign-off command: its last line is the verdict, and only
SIGNOFF PASS is signed off), ngspice 45, the SKY130 kit under `$PDK_ROOT`, GNU make, patch, and
Python 3 with the packages in `requirements.txt`. On a fresh machine:

    make          # the whole modulator at the typical corner: prints its bitstream mean and supply current
    make check    # the tests, `signoff run` on every configuration in signoff/, then signoff/pending

`.ci/run` installs the Python packages in a virtual environment and calls `make check`. While
designing, one bench at one corner: `make bench B=ota1_loop C=ss_cold`, or
`signoff sim signoff/meret_shunt.toml BENCH --corner tt`. `make params` regenerates
`spice/params.spice` from the loop solver.

## What is where

- `python/meret/solver.py`: the loop solver. Impulse invariance with the delayed NRZ pulse ("Example of
  CT ΔΣ Modulator", section "Coefficient values": a1 = 4/9, a2 = 4/3, a3 = 11/18), swing scaling by a
  fine-step simulation, component values, and a refit of C1 and I3·R3 for the op-amps as their loop
  benches measure them (design review F4). It writes `spice/params.spice` (generated; do not edit).
- `python/meret/mean.py`, `post_mean.py`: the specification's triangle-weighted mean (256 clocks after
  64) and the post script of the whole-modulator benches.
- `spice/`: one hand-written subcircuit a block (`bias`, `inmux`, `ota1`, `dac1`, `ota2`, `dac2`, `dac3`,
  `comp`, `retime`), and the top `modulator.spice`, which only instantiates them with R1, C1, R2, C2, R3.
- `benches/`: plain ngspice decks, one a locked row's bench (mod_dc, mod_range, mod_test, ota1_loop,
  ota1_start, ota2_loop, bias_loop, bias_start, noise, offset), and the block benches `blk_*`.
- `signoff/meret_shunt.toml`: the configuration (cells, benches, planted faults); it includes the copy
  of the locked limits, `signoff/meret_shunt.limits.toml`.
- `tests/`: the Python tests; `tests/faults/`: planted bugs, each a patch applied to a copy.
- `docs/review.md`: the design review's findings, the test or run that covers each, and its state.
  `docs/design-notes.md`: each design failure with its cause and fix, and the noise row's attempts.

## What is open

`signoff/pending` lists every open item, and `make check` prints it: the noise row (missed by 5 to
10 %), the real-number model, the sinc3 decimator and its flow, the layout of OTA1 with its CMFB and
DAC1 (with DRC, LVS and the extracted core in the whole modulator), three of the four planted faults,
the datasheet, and the specification's crossing runs.

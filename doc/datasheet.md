# meret-shunt: datasheet

## The design

meret-shunt is the current-sense ADC of a fuel gauge, for SKY130: a 1.8 V continuous-time,
second-order, single-bit delta-sigma modulator (CIFB, NRZ DAC pulse from 0.5 to 1.5 clock, 6.5 MHz)
with a sinc3 decimator by 64 and a production test mode. It reads a ±20 mV low-side shunt whose common
mode lies within 50 mV of ground, over 100 Hz to 10 kHz. Full scale is ±25 mV (a bitstream mean of
±1), set by resistor ratios: a bias loop forces VREF/2 across 48 units of R1's own resistor and 48
replicas of the input switch, and DAC1's sources copy that loop's reference unit, so
full scale = 2·(VREF/2)/48 whatever the sheet resistance, switch resistance or temperature. An overload
detector triples every feedback path for 40 clocks after 24 clocks with no change of the bit, and
flags it on OVL.

```
INP ─SWN─R1─┬──────┐   C1        ┌─R2─┬──────┐   C2        ┌─R3─┬─► COMP ─► RETIME ─┬─► BS ─► SINC3 ─► DOUT[18:0]
INN ─SWN─R1─┤ OTA1 ├──┤├──       │    │ OTA2 ├──┤├──       │    │  (CLK rising) (CLK falling)          DVALID
 divider─SWT┘ CMFB │             │    │ CMFB │             │    │
            DAC1 ◄─┴── D,DB      │   DAC2 ◄──┴── D,DB      │   DAC3 ◄── D,DB   OVLD ◄─┘ (D, CLK)
            DACB: while OVL is high, 2 I1, 2 I2, 2 I3 beside DAC1, DAC2, DAC3     └─► OVL
VREF ─► BIAS: V-to-I on 48 R1 units + 48 switch replicas; DAC1 on its reference's gate line; sinks
        for DAC2, DAC3, DACB and both op-amps; VCM = 0.75·VREF; a level-sensing start-up
```

## Pins

| pin | block | direction | what |
|---|---|---|---|
| VDD, VSS | modulator | supply | 1.62 to 1.98 V |
| VREF | modulator | input | 1.2 V reference from the system (benches: a source of 10 ohm, 10 pF on chip); by design it feeds the bias's divider (5 µA) and VCM string (1.9 µA) |
| CLK | modulator | input | 6.5 MHz square wave, rail to rail (benches: 50 ohm, 2 ns edges); the comparator decides on its rising edge, the DACs move on its falling edge |
| TEST | modulator | input | 0: normal (the pins to the integrator); 1: test mode (the input taken from an on-chip divider of VREF) |
| INP, INN | modulator | input | the shunt, differential ±20 mV (±25 mV full scale), common mode −50 to +50 mV; input resistance R1 + Rsw, 2.7 kohm a side at tt, 85 °C (m_dc) |
| BS | modulator | output | the bitstream, valid at CLK's rising edge (it changes at the falling edge); load about 20 fF |
| OVL | modulator | output | high while the overload recovery runs: the bitstream is no reading then |
| clk | decimator | input | CLK |
| rst_n | decimator | input | asynchronous reset, active low |
| bs | decimator | input | BS, read on clk's rising edge |
| dout[18:0] | decimator | output | unsigned word: 0 for a bitstream of all zeros, 2^18 = 262,144 for all ones |
| dvalid | decimator | output | high for one clock with each new word |

## Operating conditions

| parameter | min | typ | max |
|---|---|---|---|
| supply VDD | 1.62 V | 1.8 V | 1.98 V |
| temperature | −40 °C | 27 °C | 85 °C |
| VREF | | 1.2 V | |
| clock | | 6.5 MHz | |
| input, linear | −20 mV | | +20 mV |
| input common mode | −50 mV | | +50 mV |

The corners of every figure below: tt (tt, 1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C, R and C high),
ff_hot (ff, 1.98 V, 85 °C, R and C low); a row "at 85 °C" keeps each corner's process and supply and
sets 85 °C. "CI run" is `signoff run signoff/meret_shunt.toml` in the clean-clone CI run whose figures
the README's results table gives; "signoff sim" is `signoff sim signoff/meret_shunt.toml BENCH`;
"make records" is the loop model's long records at tt, 85 °C. Source: "extracted" (OTA1 and DAC1 from
their drawn layouts, capacitance only, every other block its schematic with junction areas and wire
estimates), "schematic", or "model" (the real-number loop model with parameters measured at that
corner, python/meret/model_bench.py).

## Electrical characteristics

| parameter | min | typ (tt) | max | source, run |
|---|---|---|---|---|
| full scale, I1·(R1 + Rsw), at 85 °C | 25.05 mV | 25.07 mV | 25.09 mV | schematic, DAC1 extracted (m_dc in model_sndr, CI run) |
| full scale under mismatch, 30 samples | 24.66 mV | | 25.29 mV | extracted, CI run (fs_mv) |
| mean at +10 mV (ideal 0.4) | 0.3978 | 0.3980 | 0.3980 | extracted, CI run (mod_dc): gain and offset error together −0.5 % of 0.4 |
| mean at −20 mV, input CM −50 / +50 mV (ideal −0.8) | | −0.7983 / −0.7961 | | extracted, CI run (mod_range, tt) |
| mean from a railed start, +20 mV; −20 mV | 0.7961; −0.7977 | 0.7968; −0.7974 | 0.7970; −0.7965 | extracted, CI run (mod_adverse) |
| offset before trim, σ of 30 samples | | 0.189 mV | | extracted, CI run (offset, tt): ±3σ is ±0.57 mV about the samples' mean |
| input noise, 100 Hz to 10 kHz, at 85 °C | 1.981 µVrms | 2.101 µVrms | 2.208 µVrms | schematic and extracted, CI run (noise): **an estimate from .noise** with the DACs held (ngspice has no periodic noise analysis); **misses the 2.0 µV limit at tt and ss_cold** |
| SNDR, −3 dBFS 1 kHz, 100 Hz to 10 kHz, at 85 °C | 73.44 dB | 73.44 dB | 73.97 dB | model, after the RTL decimator, 2^14 words (model_sndr, CI run: 73.44 / 73.93 / 73.97 dB at tt / ss_cold / ff_hot); the stretch row's 77 dB is missed |
| peak SNDR; dynamic range (SNDR 0 dB) | | 73.4 dB at −3 dBFS; about 78 dB | | model, make records (`doc/model_sndr_amplitude.png`) |
| SNDR at 0 dBFS | | 12 dB | | model, make records: beyond full scale the overload recovery acts |
| DC transfer within ±20 mV: worst error of the mean | | 0.003 | | model, make records, no noise (2.5 mV steps) |
| idle tones, DC 0 to 1 mV: largest in-band spur | | −119 dBFS | | model, make records, no noise |
| model against transistors, mean at +10 mV | | 0.0004 | 0.0010 | model_agree, CI run (model 0.3984 / 0.3987 / 0.3981 against the transistors' 0.3980 / 0.3978 / 0.3979) |
| supply current, normal mode, +10 mV | 122.5 µA | 134.5 µA | 151.1 µA | extracted, CI run (mod_dc) |
| supply current, most over every bench and corner | | | 153.4 µA | extracted, CI run (ff_hot, mod_overload, after ±30 mV) |
| start-up: bias settled after a 10 µs supply ramp | | | 1 % at 20 µs | schematic, CI run (bias_start, bias_start_cases) |
| start-up: the mean valid within | | | 8 µs + 64 clocks (17.8 µs) | extracted, CI run (mod_adverse from the railed start: the benches' allowance, met; not a measured start-up time) |
| overload: OVL rises after the last change of the bit | | 25.0 clocks at each corner | | schematic, CI run (blk_ovld; the row 24 to 26) |
| overload: OVL length | | 40.0 clocks at each corner | | schematic, CI run (blk_ovld; the row 39.5 to 40.5) |
| overload: mean after a surge of +30 mV; −30 mV (then ±20 mV) | 0.7923; −0.7977 | 0.7970; −0.7974 | 0.7971; −0.7925 | extracted, CI run (mod_overload); **at ff_hot a second recovery falls in the window** (early 0.6875, x1 0.2718 V): see below |
| test mode: mean (ideal 0.500) | 0.4959 | 0.4987 | 0.5012 | extracted, CI run (mod_test) |
| test mode: mean under mismatch, 30 samples | 0.4855 | | 0.5119 | schematic, CI run (2 of 30 outside 0.49 to 0.51) |
| decimator: word rate; format | | 101.5625 kS/s; 19 bits unsigned | | rtl/sinc3.sv |
| decimator: latency | | word j ends on bit 64j + 60 after reset; the sinc3's group delay is 94.5 clocks (14.5 µs) | | dec_bench |
| decimator: slack after routing, 5 % derate | setup 58.5 ns (slow), hold 0.21 ns (fast) | | | dec_flow, CI run |
| area, drawn | | OTA1 with CMFB 62,005 µm²; DAC1 with the bias's reference unit 6,022 µm²; decimator core 20,430 µm² (787 cells, 41 %) | | Magic (signoff/ota1.toml, dac1.toml), the flow (dec_flow) |

The word is `dout = (1 + m)/2 · 2^18` for a bitstream of mean m: +10 mV reads about 183,200, and
the production test below 196,608.

### The production test

Drive TEST high (the pins are then disconnected; the input is the on-chip divider of VREF, whose
ideal mean is 0.500 by the divider's ratio and the switch replicas), wait for the 8 µs start-up and
64 clocks (or discard the decimator's first 3 words after reset), and read the bitstream's mean or
the decimator's words: the locked row expects 0.500 ± 0.02 at every corner (a word of 196,608 ±
2,621). The corners gave 0.4959 to 0.5012; mismatch alone moved it over 0.4855 to 0.5119 (30
samples), so a limit tighter than ±0.015 would fail some parts.

## Curves

- `doc/model_spectrum.png`: the decimated spectrum at −3 dBFS, 1 kHz, 2^16 words (model, make
  records): SNDR 73.4 dB, the third harmonic near −80 dBFS.
- `doc/model_sndr_amplitude.png`: SNDR against input amplitude, −80 to 0 dBFS (model, make records).
- `doc/model_ntf.png`: the model's bitstream spectrum at −40 dBFS against the solver's NTF
  ((z − 1)/(z − 1/3))² (model, make records).
- `doc/layout_ota1.png`, `doc/layout_dac1.png`: the drawn OTA1 and DAC1 (`make layout`; the scripts
  layout/png.py and png_dac1.py).

## Not met, or not measured

- **Input noise** misses 2.0 µVrms at tt (2.101) and ss_cold (2.208), an estimate from .noise; with it
  the model's SNDR is 0.4 dB over 73 dB at tt, 85 °C, and the stretch row (77 dB) is missed.
- **OTA1's distortion**: in the model, OTA1's measured large-signal curve gives a third harmonic near
  −77 dBc at −3 dBFS (design review M2); no transistor spectrum confirms it.
- **Overload at ff_hot**: after a ±30 mV surge the loop can run a second recovery once the first hands
  over (early mean 0.6875, integrator 1 at 0.2718 V, OVL active in the window); the mean itself holds.
- **Comparator input room**: in overload the higher comparator input rises 226 to 378 mV above VDD
  (no clamp yet).
- **Test mode under mismatch**: 2 of 30 samples fall outside ±0.01 of the ideal mean (all within the
  row's ±0.02 at the corners).
- Not measured: the whole modulator from a supply ramp (each block's start is shown alone), PSRR,
  CMRR against frequency, clock jitter, the modulator's area beyond OTA1, DAC1 and the decimator (the
  other blocks are not drawn), the comparator's memory near its threshold (design review M3).

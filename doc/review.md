# meret-shunt: review table

Each finding of the design review of the plan (F1 to F7, one round by reading), and each case of the
second review of the plan that held, with the test or run that covers it and its state. A figure
names the run that made it; "signoff run" is `signoff run signoff/meret_shunt.toml` on all three
corners, on the schematics (nothing is drawn yet).

| finding | what it asks | test or run that covers it | state |
|---|---|---|---|
| F1: the bias V-to-I has no headroom at 1.62 V | force k·VREF (k = 1/2, a divider of R1's unit) across 48 units + 48 switch replicas, reference leg a DAC1-identical cascoded unit with room at 1.62 V, PMOS-input bias OTA at 0.6 V | `bias_loop` prints `vsd_margin_mv` of the reference leg: 272 mV at ss_cold; `dc_plus10mv` (0.3975 at ss_cold) and `testmode_mean` (0.4936 at ss_cold) in signoff run | closed on the schematic; the plan's Vov ≥ 0.4 V for the reference source can't be had in this kit at 1.62 V (long-PMOS \|Vth\| about 1.1 V): it runs at about 0.25 V, listed (`bias_ref_overdrive`) |
| F2: benches with the DACs held have no operating point | hold D = 1 and D = 0, find the nulling inputs V1, V0 in the deck; offset (V1 + V0)/2, check (V1 − V0)/2 ≈ FS; `.noise` at D = 1 with the input at V1; no figure when an op-amp output is more than 50 mV from VCM | `offset` prints `vos_mv`, `fs_mv` and `op_dev_mv`; `noise` prints `vn_uvrms` and its operating-point check | closed: fs_mv about 25.05 mV (offset bench, tt); offset σ 0.212 mV over 30 samples; the noise row itself is missed (F3 row) |
| F3: OTA1's current can't give both the output current and the noise | output legs ≥ 1.2 × the integrator's peak current, pair about 2,500 µm² a device, the summing node's capacitance a load in `ota1_loop`; total within 140 µA | `ota1_loop` (on the real bias) prints `leg_ua` against `leg_need_ua` (17.40 / 16.89 µA at tt, 15.84 / 15.80 at ss_cold, 19.40 / 18.43 at ff_hot; 14.73 / 14.89 at the crossing ff_rchigh); `range_minus20mv` (−0.7981, −0.7959) and `idd_normal` (126.4 µA) in signoff run; `input_noise` at every corner | legs met at the three corners with a thin margin, missed by 1 % at ff_rchigh (listed, `ota1_legs`); current closed; noise open: 2.10 / 2.21 / 1.98 µVrms against 2.0 (pair 4,000 µm² a device; its flicker gives 1.63 µV); listed with its three attempts |
| F4: OTA1 is barely faster than the integrator it builds | the solver holds each op-amp as a one-pole amplifier and sizes R1·C1 so that the loop built is the loop solved; GBW ≥ 2·f_int or integrator 1 scaled below 0.5 V; OTA1's input range to −60 mV; loop benches report the highest 0 dB crossing and give no figure without one | `tests/test_solver.py::test_refit_for_one_pole_ota1_matches_the_target_ntf` (refitted NTF within 3 % of ((z−1)/(z−1/3))² at every frequency, unrefitted misses by more than 20 %); `ota1_pm_dm`, `ota1_pm_cm`; `range_minus20mv` at vcm = −50 mV | closed for the solver and the rows; integrator 1 scaled to 0.125 V (C1 about 40 pF); the loop crosses at 2.05 f_int at tt and 1.90 at ff_hot (`ota1_loop` ugf_over_fint), listed (`ota1_crossover`) |
| F5: a complementary DAC2 carrying I2 in each device doubles a2 | the solver emits I2 as the differential step; DAC2's source and sink each carry I2/2 | `tests/test_solver.py::test_dac2_current_is_the_differential_step_and_each_device_carries_half`; `blk_dac23` (differential step 1.019 µA, each device about 0.5 µA, at tt); `mod_dc`, `mod_range` means | closed |
| F6: OTA2 at one-tenth of OTA1 can't drive its load | OTA2 sized to its load: legs ≥ 1.2 × its peak current, about 7 µA | `ota2_loop` prints `leg_ua` against `leg_need_ua` (3.76 / 3.16 µA at tt, 3.69 at ff_hot, after the legs were widened for R2 at 105 kΩ); `range_minus20mv` | closed |
| F7: bias noise in I1 was not budgeted | DAC1 ≤ 0.25 µVrms and bias ≤ 0.35 µVrms input-referred; `input_noise` with the bias as transistors and the per-device list in the log | `noise` (bias as transistors, per-device list in its run folder) | open: bias 0.67 µV and DAC1 0.34 µV at tt, 85 °C (from 2.00 and 0.53 before DAC1 moved onto the reference's gate line); listed under `input_noise` |
| Second review, case 1: OTA1's distortion breaks 73 dB SNDR and the linear model can't show it | give the model OTA1's measured large-signal curve; GBW ≥ 4·f_int, reached by scaling down integrator 1's swing | OTA1's first stage measured with its outputs held (scratch DC sweep, tt): i = g·(v − c3·v³) with c3 = 24.0 /V² at 27 °C and 17.7 /V² at 85 °C; the summing node's swing from a whole-modulator transient (scratch run, see design notes) | fixed in the circuit (integrator 1 scaled to 0.125 V: C1 doubled); the third-harmonic estimate is in the design notes; the model's rule is in its pending row (`model_sndr`); the loop crossover stays listed (`ota1_crossover`) |

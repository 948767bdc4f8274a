meret-shunt: design review table
================================

Each finding of a design review of meret-shunt: its failing case, severity, the fix (or the reason for
none), the test or run that covers it, and its state. The reviews:

- the review of the plan, F1 to F7 (one round by reading, three reviewers, no circuit simulated);
- the second review of the plan, case 1 (OTA1's distortion);
- the review of the first cut, R1 to R9 (one reviewer, by reading and short runs);
- the reviews of the overload recovery that R1 asked for, each before its attempt was built, each by
  one reviewer who had no part in it (reading, hand calculation, a behavioural model and scratch
  runs): C1 to C8 on attempt 1 (a clamp), B1 to B6 on attempt 2 (a recovery DAC ended on the bit),
  A1 to A5 on attempt 3 (the one built). The attempts are in the design notes, "Overload and start-up
  recovery";
- M1 to M6: findings of the runs that built the real-number loop model and the decimator (read by no
  reviewer apart from the runs; design notes, "The real-number loop model and the decimator").

"signoff run" is ``signoff run signoff/meret_shunt.toml`` in the CI run on a clean clone whose figures
the README's results table gives; "signoff sim" is ``signoff sim signoff/meret_shunt.toml BENCH
--corner C``; "crossings" is the same on ``signoff/crossings/crossings.toml`` (``make crossings``).
Corners: tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C, R and C high), ff_hot (ff, 1.98 V, 85 °C,
R and C low). Severity: serious (a row or the function fails), moderate (a margin or a claim fails),
minor.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 24 16

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - state
   * - F1: the bias V-to-I has no headroom at 1.62 V
     - ss_cold: forcing 1.2 V on Rbias leaves 0.42 V for the reference leg; Iref 14 % low, the +10 mV
       mean about 0.465
     - serious
     - force VREF/2 from a divider of R1's unit across 48 units + 48 switch replicas; the reference
       leg a DAC1-identical cascoded unit; a PMOS-input bias OTA at 0.6 V
     - bias_loop (``vsd_margin_mv`` of the reference leg, ss_cold); dc_plus10mv and testmode_mean at
       ss_cold in signoff run
     - closed; the plan's Vov ≥ 0.4 V for the reference source is not reachable in this kit at 1.62 V
       (listed, ``bias_ref_overdrive``)
   * - F2: benches with the DACs held have no operating point
     - DAC1 held at D = 1: OTA1 rails, ``.noise`` linearises a saturated amplifier
     - serious
     - hold D = 1 and D = 0, find the nulling inputs in the deck; offset (V1 + V0)/2, check
       (V1 − V0)/2 ≈ FS; no figure with an op-amp output more than 50 mV from VCM
     - offset (``vos_mv``, ``fs_mv``, ``op_dev_mv``), noise (its operating-point check)
     - closed
   * - F3: OTA1's current can't give both the output current and the noise
     - an output leg short of the integrator's peak current (slews at −20 mV); the pair's flicker
     - serious
     - OTA1 up to about 85 µA; legs ≥ 1.2 × the peak current; pair area for flicker
     - ota1_loop (``leg_ua`` against ``leg_need_ua``, on the real bias, every corner and crossing);
       range_minus20mv, idd_normal, input_noise in signoff run
     - legs: 9 units a side from this issue (ff_rchigh 16.72 against 14.89 µA, crossings); noise
       missed, listed with its three attempts (``input_noise``)
   * - F4: OTA1 is barely faster than the integrator it builds
     - GBW about f_int: the NTF poles move, two 0 dB crossings
     - serious
     - the solver refits R1·C1 for the op-amps as measured; integrator 1 scaled to 0.125 V
     - ``tests/test_solver.py::test_refit_for_one_pole_ota1_matches_the_target_ntf``; ota1_pm_dm,
       ota1_pm_cm; range_minus20mv at −50 mV
     - closed for the rows; the loop crosses at 1.89 to 2.43 f_int (drawn OTA1, ota1_loop), listed
       (``ota1_crossover``)
   * - F5: a complementary DAC2 carrying I2 in each device doubles a2
     - a2 = 8/3, the NTF peaks at 10.7
     - serious
     - the solver emits I2 as the differential step; source and sink each I2/2
     - ``tests/test_solver.py::test_dac2_current_is_the_differential_step_and_each_device_carries_half``;
       blk_dac23
     - closed
   * - F6: OTA2 at one-tenth of OTA1 can't drive its load
     - legs of 1.2 µA against 1.75 to 2.5 µA
     - serious
     - OTA2 sized to its load (legs ≥ 1.2 × its peak current)
     - ota2_loop on the real bias (``leg_ua`` 3.62 / 3.44 / 3.96 µA against 3.05 / 2.82 / 3.37 at tt /
       ss_cold / ff_hot; signoff sim)
     - closed
   * - F7: bias noise in I1 was not budgeted
     - 0.39 µVrms of white noise from the bias in I1 at 85 °C
     - moderate
     - DAC1's sources on the reference's gate line (no mirror between); separate budgets
     - noise (bias as transistors, per-device list in its log)
     - open under ``input_noise`` (bias 0.67 µV, DAC1 0.34 µV at tt, 85 °C)
   * - second review, case 1: OTA1's distortion
     - GBW = 2·f_int: a third harmonic near −67 dBc at −3 dBFS
     - serious
     - integrator 1 scaled to 0.125 V (C1 doubled); the model to carry OTA1's measured large-signal
       curve
     - scratch runs in the design notes (third harmonic estimated near −91 dBc at 27 °C); the model
       carries OTA1's measured curve (m_ota), and shows −77 dBc at 85 °C (M2)
     - fixed in the circuit as far as the row: model_sndr met (M2 for its margin)
   * - R1: the loop can't leave overload in time
     - mod_adverse at +20 mV, tt, from the railed start (x1 at +1.76 V): mean 0.9513 against 0.8,
       about 285 clocks to regulate (signoff sim, first cut)
     - serious
     - attempt 3 (built): the overload detector ovld and the recovery DACs dacb: after 24 clocks with
       no change of the bit, every feedback path tripled for 40 clocks; OVL brought out as a status
       port. Attempts 1 and 2 dropped (rows C and B)
     - project rows in signoff run at tt, ss_cold, ff_hot: ``adverse_plus20``, ``adverse_minus20``
       and ``overload_plus20``, ``overload_minus20`` (means within ±0.02 of ±0.8), their ``_early``
       rows (flat mean of the first 64 window clocks within ±0.05), ``*_x1_peak``,
       ``*_detector_idle``; blk_ovld rows ``ovld_no_false``, ``ovld_delay``, ``ovld_length``;
       ``make recovery`` (the return's phase over one detector cycle, outside CI) and ``make
       crossings`` (mod_adverse at four crossing corners)
     - figures in the README's table; the hand-off and the 64-clock bound stay open (A1, A2)
   * - R2: the NTF peaks at 2.61 at ff_hot
     - a1, a2 follow 1/RC, a3 is a ratio
     - moderate
     - none in the circuit: stated in the design notes ("NTF over the RC corners") with the RC spread
       that keeps the loop stable at ±0.8 FS (k ≥ 0.75; the kit's spread is 0.76 to 1.26); the model
       takes RC from its corner
     - a scratch run of the solver's ideal loop (design notes); the ±20 mV rows at ff_hot
     - closed by the statement; the model is the next step's
   * - R3: the comparator's input rises to 2.1 V in overload
     - kickback through R3 (339 kΩ) with x2 at its rail
     - moderate
     - R1's recovery shortens the overload; the room below VDD is a row
     - project row ``comparator_input_room`` (mod_overload, every corner: the higher comparator
       input's room below VDD over the whole run, at least 0)
     - see the row in the README's table; a miss stays listed
   * - R4: the MIM model has no bottom-plate parasitic
     - C1's bottom plates (about 20,000 µm² of metal 3 a side) on OTA1's outputs
     - moderate
     - 294 fF a side from the kit's metal-3 area and edge capacitance added to the wire loads of
       o1p, o1n (334 fF), and 7.5 fF to o2p, o2n (18 fF), in ``spice/modulator.spice`` and the
       benches that stand for it
     - ota1_loop, ota1_start, ota2_loop, noise, offset and the whole modulator in signoff run
     - closed
   * - R5: ota2_loop stands in for the bias
     - an ideal, nominal IBT2 sink
     - moderate
     - ota2_loop on the real bias (IBT2 through an ammeter, F sources for the copies)
     - ota2_loop in signoff run (pm_dm 102.25 / 101.53 / 103.36°, pm_cm 70.77 / 71.98 / 70.37° at tt
       / ss_cold / ff_hot, signoff sim)
     - closed
   * - R6: the bias starts only by a kick on the supply ramp
     - 30 µs to leave a low-current state after a late VREF; no start from a 1 ms ramp with VREF late
       (old circuit: 93.8 % error 20 µs after VREF, scratch)
     - serious
     - a level-sensing start-up: a pull-up stack on a sense node that the mirror pulls down once the
       bias runs, a pull-down on IB1 while it is high, and a slew aid on the OTA's folding node;
       39 to 105 nA once running, +0.0019 % on Iref at ff_hot
     - project row ``bias_start_cases`` (case 1: 1 ms ramp; 2: VREF late; 3: IB1 held at VDD and
       released; error within 1 % 20 to 30 µs after the event, every corner): 0.0304 / 0.0283 /
       0.0349 % at tt / ss_cold / ff_hot, within 1 % by 5.73 µs at worst over seven corners (signoff
       sim, crossings); locked row bias_start; fault ``bias_startup_pullup_gate``
     - closed; ``bias_startup_ramp`` left the pending list
   * - R7: the supply current is 141.6 µA at ff_hot (−20 mV)
     - the row is the specification's at typical
     - minor
     - none: the row is at typical (limit 140 µA); the maximum over the corners is recorded for the
       datasheet
     - mod_dc, mod_range, mod_test, mod_adverse and mod_overload print ``idd_ua`` at every corner in
       signoff run (README)
     - recorded
   * - R8: files
     - the review table was ``docs/review.md``; narrative headers and history in netlists; ``make
       blocks`` missing; decks named the kit by an absolute path
     - minor
     - ``doc/``, this table in reStructuredText; netlists cut to a title line, section comments in
       capitals, short reasons (history moved to the design notes); ``make blocks``; ``.lib`` lines
       dropped (signoff supplies the models)
     - the files themselves
     - closed
   * - R9: a fresh machine
     - ``make`` on a python3 without numpy failed after four minutes in the post script
     - moderate
     - the Makefile makes ``build/venv`` from ``requirements.txt`` on first use and puts it first on
       PATH for every command, signoff's post scripts included; ``.ci/run`` installs only what the
       system lacks and calls ``make check``
     - ``.ci/run`` on a clean clone with an empty HOME
     - closed
   * - C1: the clamp collapses OTA1's output common mode (attempt 1)
     - tt, +30 mV held: the output CM fell from 0.90 to 0.02 V (scratch run)
     - serious
     - attempt 1 dropped
     - the reviewer's scratch run
     - closed by dropping the clamp
   * - C2: no bound recovers in time
     - at u = 0.8 the loop pulls x1 back at 6.2 mV a clock: about 80 clocks from the clamp's 0.63 V
     - serious
     - a recovery that adds feedback (attempts 2 and 3)
     - mod_overload rows
     - addressed by attempt 3
   * - C3: the rows can't see a late recovery
     - the triangle weights hide about 57 late clocks; mod_adverse gets 116 clocks
     - serious
     - the ``early`` figure (flat mean of the first 64 window clocks) and its rows; mod_overload
       imposes the overload until a clock before the 64 settling clocks; mod_adverse keeps the
       power-up allowance (8 µs) of the locked benches, as a power-up has
     - ``_early`` rows; ``tests/test_mean.py::test_early_mean_is_flat_over_the_64_clocks_after_settling``
     - partly: mod_adverse is a power-up case with its allowance, not the strict one (A2)
   * - C4: the bias not yet up is never exercised
     - every whole-modulator bench starts from an operating point
     - moderate
     - the bias's own start-up cases (R6); the detector acts on the bit alone, whatever the bias does
     - ``bias_start_cases``
     - a whole-modulator supply ramp not run (listed, ``modulator_power_up``)
   * - C5, C6, C7, C8: locked rows from a collapsed start; leakage; comparator input; mode changes
     - (on the clamp)
     - moderate to minor
     - C5, C6 gone with the clamp; C7 is R3; C8: a bench that switches TEST during a run
     - mod_testchange (``make testmode-change``, tt, outside CI)
     - not run to the end in this issue (listed, ``testmode_change_run``)
   * - B1: the recovery DAC ended on the bit makes a limit cycle (attempt 2)
     - tt, +20 mV after +30 mV: a 51-clock cycle, mean about 0.37 (scratch run)
     - serious
     - attempt 2 dropped; attempt 3 ends the recovery on a clock count and scales every path
     - mod_overload rows
     - addressed by attempt 3, with A1 open
   * - B2: the benches can't see it reliably
     - one return phase per corner
     - serious
     - ``make recovery``: seven return phases at three corners (outside CI)
     - started and stopped unfinished in this issue: not run
     - open (A1)
   * - B3: switching 20 µA of sources on IB1 moves I1 by ±8 %
     - tt, ff_hot (scratch run)
     - moderate
     - dacb's first path on its own mirror of the bias's IBC output
     - dacb netlist; the mod rows
     - closed
   * - B4, B5, B6: summing-node common mode in a recovery; false triggers; logic
     - CM 52 mV at vcm 0 during the boost; OVL from about 0.88 FS
     - moderate to minor
     - B4 is A3; B5: the longest run at ±0.8 FS is 11 to 14, OVL needs 24; B6: no race found
     - blk_ovld rows; ``detector_idle_plus10mv``
     - B4 open as A3
   * - A1: the hand-off re-triggers the detector (attempt 3)
     - the reviewer's behavioural model: 4 of 64 return phases fail at nominal RC, 13 of 64 with the
       integrators 1.3 times faster (OVL until 118 clocks after the return, mean 0.756)
     - serious
     - not mended in this issue; a taper of g over the last 16 clocks removes it at nominal and fast
       RC but is too slow at slow RC (the reviewer's model)
     - the overload rows at ff_hot in signoff run (missed there: early ±0.6875) and mod_adverse at
       the crossing ss_rclow (early 0.656); ``make recovery`` not run
     - open, listed (``recovery_handoff``)
   * - A2: 64 clocks missed by construction from a full rail
     - OVL rises 25 clocks after the last change and lasts 40: a hand-off at clock 65 or later; at
       ss_cold the bit first changes 37 clocks into the recovery
     - serious
     - not mended; detection at 20 clocks (the longest run at ±0.8 FS is at most 14) would give 4
       clocks back
     - mod_overload rows; ``make recovery``
     - open, listed (``recovery_by_construction``)
   * - A3: OTA1 and OTA2 leave linear operation during a recovery
     - ss_cold, vcm +50 mV: OTA1's summing CM 87 to 104 mV (range to +75 mV), its legs need 19 to
       21 µA against 15.8
     - moderate
     - none yet: the loop regulated in that run
     - the reviewer's scratch run; the mod rows
     - open, listed (``recovery_linearity``)
   * - A4: the transfer is not monotonic above about 0.9 FS
     - 30 mV reads about 16 mV in a sustained overload (model)
     - moderate
     - OVL brought out as a status port: the bitstream is no reading while it is high; the linear
       range ±22 mV is stated
     - the port in ``spice/modulator.spice``; the datasheet (next issue)
     - recorded
   * - A5: dacb's switches both off at the D/DB crossing; 0.1 pC at turn-on; 1.25 µA standing
     - by reading
     - minor
     - none: all in the recovery's direction, or inside the supply budget
     - idd_normal
     - recorded
   * - M1: the model's op-amp is a fit, not the op-amp's own poles
     - OTA1's second pole fitted at 3.3 MHz (tt, 85 °C) so that the model's integrator loop crosses at
       the loop bench's 2.43 MHz with its 77.4°; the output stage's pole on its real load is not
       in the model
     - moderate
     - none: the fit holds the loop at its crossing, where the DAC edges are settled; model_agree
       compares the outcome with the transistors
     - tests/test_model_bench.py (the fit on a known loop); model_agree at each corner
     - recorded
   * - M2: OTA1's large-signal curve costs the model's SNDR its margin
     - model_sndr at tt, 85 °C: third harmonic near −77 dBc, noiseless SNDR 76.9 dB; with the noise
       row's 2.1 µV the SNDR is 73.4 dB against 73; the second review's estimate was −91 dBc
     - moderate
     - none yet: more crossover for OTA1 (pending ``ota1_crossover``) and the chopped first
       integrator for the noise; the model's summing-node ⟨v³⟩ is three times the transistor run's
       (different temperature), which no transistor spectrum in ngspice can settle
     - model_sndr (every corner, 85 °C); ``make records`` (SNDR against amplitude)
     - open: the row met with 0.4 dB, its stretch row missed
   * - M3: the comparator's decisions near its threshold come in runs
     - m_comp, tt, 85 °C: first 1 at −2.45 mV going up, first 0 at +3.35 mV going down, runs of 8 or
       9 clocks between
     - minor
     - none: the comparator's input moves by tens of mV a clock in the loop; the model takes the
       centre as offset and no hysteresis; the cause is not found
     - m_comp in each model bench (its log keeps v_up, v_dn, hys_meas)
     - open (cause)
   * - M4: dec_bench's model stream uses the model's ideal defaults
     - the loop model in dec_bench has no corner's parameters
     - minor
     - none: the bench checks the decimator, which no corner bears on; the stream is a real MOD2
       bitstream at −3 dBFS
     - dec_bench
     - recorded
   * - M5: the model row is blind to an inverted direct path and to a larger full scale
     - DAC3's switch gates swapped: the model's SNDR at tt rose to 74.8 dB (x2 at ±1 V, one
       recovery); inmux's switches at w=2 (full scale 37 mV): it stayed at 73.5 to 74.5 dB (CI run)
     - moderate
     - none in the product (a design is never made weaker for a fault); the planted circuit fault is
       DAC2's reference diode with one unit (a2 doubled: 67.8 dB at tt)
     - tests/faults/dac2_reference_one_unit.patch (model_sndr)
     - recorded
   * - M6: the decimator's reset removal is met by the flow's hold buffers
     - dec_flow: rst_n's removal at the fast corner holds by 0.28 ns of buffers the flow added
     - minor
     - none: rst_n is asynchronous, and its release is the system's (constrained in flow/sinc3.sdc)
     - dec_flow (hold slack)
     - recorded

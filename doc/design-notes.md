# meret-shunt: design notes

Each design failure met on the way, with its cause and its fix. A figure names the run that made it
(`signoff sim signoff/meret_shunt.toml BENCH --corner C`, unless it says otherwise).

## Loop and solver

- **The refit drifted into a degenerate loop.** With C1, R2, C2 and I3·R3 all free, and the
  quantizer's gain free as a 1-bit loop allows, the first refit scaled integrator 2 as a whole (C2 to
  3.3 pF, k2 to 0.03 V): the loop's shape depends only on the products. Fix: C1 (review F4's
  "R1·C1 sized so that the loop built is the loop solved") and I3·R3 are refitted, R2, C2 and I2
  stay as designed, and the quantizer's gain follows.
- **OTA1's loop crossed at 1.36·f_int at tt** (ota1_loop, first cut, C1 = 17.6 pF; 1.00·f_int at
  ff_hot). Cause: the pair's 14.6 pF on each summing node puts the output pole on about 8 pF, and
  raising the crossover cost gain margin (2.7 dB at ss_cold). Fix: integrator 1 scaled to 0.125 V
  peak differential (architecture §1 allows it where OTA1's bandwidth asks), so C1 is about 40 pF and
  f_int about 1.6 MHz; the solver refits with the op-amp as measured (A0 90 dB, GBW 8.6 MHz, Csum
  14.6 pF). The second review's case 1 asks the same (summing-node swing, distortion).

- **NTF over the RC corners (review of the first cut, R2).** a1 and a2 follow 1/(RC) while a3 = I3·R3
  is a ratio, so at ff_hot (R and C low) the loop's NTF peaks higher: 2.61 against 2.25, from a fit
  of the sampled states of a transient (the review's run). The ideal CIFB loop of the solver, with
  both integrators' RC scaled by k (double path a1/k², single path a2/k, a3 fixed; NTF from the
  impulse response with a unit quantizer gain; a scratch run of `meret.solver`'s pulse responses and
  `_normalised_run` at ±0.8 FS), gives:

  | k = RC / RC nominal | 0.6 | 0.7 | 0.75 | 0.8 | 0.85 | 0.9 | 1.0 | 1.2 | 1.5 | 2.0 |
  |---|---|---|---|---|---|---|---|---|---|---|
  | NTF peak | 11.9 | 4.04 | 3.21 | 2.74 | 2.45 | 2.28 | 2.25 | 2.34 | 2.42 | 2.48 |
  | peak of x2 at ±0.8 FS (units of the nominal design's 1.0 = 3.0) | 18.2 | 4.42 | 3.09 | 3.51 | 3.39 | 3.55 | 3.00 | 2.42 | 1.75 | 1.56 |

  The 1-bit loop regulated the mean at ±0.8 FS over the whole range (a 1-bit loop always gives the
  right mean while it regulates), but below k = 0.7 the NTF peaks above 4 and x2 grows out of its
  scaling; the loop is taken as stable at ±0.8 FS for k ≥ 0.75 (NTF peak ≤ 3.2, x2 within its
  swing-scaled range). The kit's RC spread is k = 0.76 (ff_hot: res_high_po about −14 %, MIM
  −11.5 %) to 1.26 (ss_cold): inside, with little to spare at ff_hot; OTA1's finite bandwidth slows
  integrator 1, which raises the effective k (hence the review's 2.61 against 3.1 here). The model
  of the next step takes RC from its corner.
- **MIM bottom plates (review R4).** The kit's MIM model has no bottom-plate capacitance. C1's bottom
  plates (metal 3) sit on OTA1's outputs, C2's on OTA2's: by the kit's Magic extraction rules for
  metal 3 to substrate (12.37 aF/µm² of area, 40.99 aF/µm of edge, `sky130A.tech`'s first extract
  style), C1's four 70.54 µm units a side (plates about 70.8 µm with the enclosure) give 20,060 µm²
  and 1,133 µm of edge, 294 fF a side; C2's 18.9 µm unit 7.5 fF. The wire loads on o1p, o1n became
  334 fF (from 40) and on o2p, o2n 18 fF (from 10), in `spice/modulator.spice` and in the benches that
  stand for it (ota1_loop, ota1_start, noise, offset; ota2_loop). OTA1's own Miller and CMFB
  capacitors are inside the drawn cell and come with its extraction.

## Overload and start-up recovery (review R1): three attempts

The requirement: from either railed start (both integrators at either rail, either latch state)
and after an input beyond full scale (±30 mV) returns to range, the loop regulates within the 64
settling clocks at every corner; the ±20 mV means from the adverse start within ±0.02 of ±0.8 at
tt, ss_cold and ff_hot. The first cut, from the railed start at +20 mV: mean 0.9513 at tt
(`signoff sim ... mod_adverse --corner tt --at vin_d=0.02`, before any change), about 285 clocks to
regulate: at u = 0.8 the loop pulls x1 back with I1·(1 − u) = 2 µA differential, 6.2 mV a clock.
Each attempt was read by a reviewer who had no part in it before it was built
(doc/design_review.rst, rows C, B and A).

- **Attempt 1, a differential clamp across OTA1's outputs** (an NMOS between OUTP and OUTN, its gate
  from a replica on a resistor so that it conducts once the lower output falls 0.28 V under VCM;
  blk_clamp: 1 µA at 0.49 V and 20 µA at 0.70 V differential, tt; 2.2 nA at 0.125 V, 12.8 nA at
  ff_hot). mod_adverse at ±20 mV read 0.7969 / −0.7971 and mod_overload 0.7970 at tt, but the
  review found, by a scratch run, that the clamp collapses OTA1's output common mode (from 0.90 to
  0.02 V): the clamp can take only the 22.5 µA of the sourcing leg while the NMOS side sinks far more,
  so both outputs fall, and the mean passed because the collapse happened to reset x1. And no bound
  can be fast enough: from 0.63 V, at 6.2 mV a clock, x1 needs about 80 clocks, x2 then 7 more.
  Dropped.
- **Attempt 2, an overload detector and a recovery DAC on DAC1 alone**, on while the bit stays
  unchanged after 24 clocks, off at the first change. First, its flip-flops failed on the bench
  (blk_ovld, scratch runs): the counter's stage could flip to 1 as its clock rose, where the slave's
  hold inverter fought the master's NAND through the two phases' overlap (fix: weak, l = 1 µm hold
  inverters and a separate minimum inverter for QN), and a clear that ended while a stage's clock was
  high left it at 1 (fix: the clear holds the master's NAND high, not its NOR low). Then the whole
  modulator at tt read 0.4314 / −0.5602 (mod_adverse) and 0.5690 / −0.5695 (mod_overload), and mod_dc
  0.3026 with 140.9 µA: that run still had the flip-flops' two faults (found afterwards on blk_ovld),
  so OVL fired at +10 mV. With them mended, the review found by a scratch run at tt a 51-clock limit cycle at
  +20 mV (mean about 0.37): the boost ends on the bit, which lags x1's zero crossing by x2's climb
  off its rail, so x1 overshoots to −0.49 V and back to +0.40 V; and switching 800 µm² of sources on
  the bias's gate line IB1 moved I1 by ±8 % for about 6 clocks. Dropped.
- **Attempt 3, built: a fixed 40-clock recovery in which every feedback path is tripled.** ovld
  counts clocks with no change of the bit (a 6-bit ripple counter cleared by A xor D only while CLK is
  low and OVL is low); from 24 to 63 its decode is high, 40 clocks in which the count runs on
  uncleared; OVL is that decode taken at CLK falling, with the DAC edges. dacb then adds twice I1
  (20 µA, from its own mirror of the bias's IBC = Iref/5, so IB1 is not touched), twice DAC2's step
  and twice I3, steered as DAC1, DAC2 and DAC3. With every feedback path multiplied by g = 3 the loop
  is exactly the normal loop at u/3 with its states scaled by 3 (x1' = g·a1·(u/g − v),
  x2' = x1 − g·a2·v, y = x2 − g·a3·v; x = g·xn), so it leaves the overload as a loop at ±0.27 FS would,
  with OTA1 and OTA2 in their closed loops, and hands the normal loop states of about 1.5 times its
  own peak. In operation at ±0.8 FS the longest run of equal bits is 10 to 13 (an ideal MOD2 with this
  NTF, and with the NTF peaking at 2.6: the review's runs), against 24.
  The detector's own bench, blk_ovld (tt, ss_cold, ff_hot): no OVL for runs of 20 (highest level
  0.04 to 0.05 % of VDD), OVL 25.0 clocks after the last change, 40.0 clocks long whatever the bit
  does meanwhile. On the way, the decode dipped for about a nanosecond between counts 31 and 32
  (q4 and q3 fall before q5 rises) and a late x then cleared the count (OVL 8 clocks long at tt and
  ss_cold): the clear is gated by CLK low, and OVL is registered at CLK falling.
  The whole modulator, first runs at tt (`signoff sim ... mod_adverse mod_overload --at
  vin_d=0.02,-0.02`, `mod_dc`): mod_adverse 0.7968 / −0.7971 (early 0.781 / −0.781), mod_overload
  0.7968 / −0.7970 (early 0.781 / −0.781), mod_dc 0.3980 at 134.4 µA. The figures at every corner are
  the signoff run's (README, review table).

## bias and inmux

- **A long pfet_01v8 has |Vth| of about 1.06 V (tt) and 1.17 V (ss, −40 °C).** The plan's
  Vov ≥ 0.4 V for the reference source can't be had at 1.62 V: its gate would sit near 0.05 V,
  where no OTA output keeps gain. The reference unit runs at Vov ≈ 0.25 V; its Vsd margin over
  Vdsat is 297 mV at ss_cold (bias_loop `vsd_margin_mv`).
- **5-transistor bias OTA with an L = 0.15 pair: 12 mV systematic offset (Iref 2 % low)**, the
  pair's Vsd differing between the diode side and the output side. Fix: a folded cascode, both pair
  drains at the folding nodes; the forced node is now within 0.2 mV of VREF/2.
- **nfet binning: the per-finger current changes with nf** (0.200, 0.180, 0.153, 0.234 µA for
  nf = 1, 2, 4, 20), and w = 6.4 nf = 4 with l ≤ 3 stops ngspice ("Pclm not positive"). IB2, IB3 and
  IBT2 came out 14 to 34 % low. Fix: every ratio is a whole number of one nf = 1 unit instance (the
  same cure in ota1, where a 40/20 load against a 5/20 diode gave an 11 % imbalance and a 48 mV output
  CM error, and in ota2, where a w = 1 "half unit" PMOS gave 0.9 of a w = 2 unit's current).
- **First start-up leaked 12 nA at ss_cold** (an NMOS from vg to vgn, gate at VCM), costing IB1
  0.3 %. Fix: a capacitor kick from VDD (csu, msu, msd) that draws nothing once running.
- **Output cascodes in triode at a 0.4 V port** (vcn at 1.05 V). Fix: mncn resized to 1.2/10.
- **No room for a PMOS cascode bias leg** with |Vth| ≈ 1.1 V. Fix: cascode gate at VSS, body at its
  source, L = 0.5.
- **bias_loop gave no phase margin at ff_hot_lowv** (a crossing corner: ff, 1.62 V, 85 °C, R and C
  low): gmin and source stepping failed and ngspice's transient-op fallback kept the two 1 F loop-break
  capacitors uncharged, holding the forced node near 0 V (Iref read 18.9 µA, a state the circuit can't
  reach: it would put that node above the supply). Fix, in the bench: a .nodeset of the forced node at
  VREF/2; a two-step operating point (break capacitors at 1 fF, then back at 1 F with the AC sources'
  DC values at that state); and the pm figure only when Iref is within 3 % of an in-deck replica's
  VREF/2/(48 (R1 + Rsw)) and the two copies agree (iref_err_pct). pm 59.5° or more at all seven corners.
- **The bias's noise in I1 was 1.75 µVrms input-referred** (tt, 85 °C, scratch .noise of bias
  alone), against 0.35 µVrms in review F7: the NMOS mirror that carried Iref to dac1's diode, at
  Vov ≈ 0.1 V to fit a port at 0.24 V at ss_cold. Fix (attempt 2 of the noise row): dac1's sources
  are copies of the reference unit on its gate line, so that mirror and dac1's own diode are gone.


## The bias's start-up from every power-up state (review R6), ota2_loop on the real bias (R5), and the bias at ff_hot_lowv
Each figure names the run that made it; `signoff sim` below is
`signoff sim -j 2 signoff/meret_shunt.toml BENCH --corner C` unless it says `crossings`
(`signoff/crossings/crossings.toml`). Runs marked "scratch" are plain ngspice decks under /tmp with
the same model includes, `.spiceinit` (ngbehavior=hsa) and parameters as signoff's run decks; they are
not project benches and are not committed.

### The start-up's design

What it had to do (review R6): leave the zero-current state from a slow supply ramp (1 ms), from VDD
already up with VREF arriving late, and from VDD already up with the bias held at zero current and
released; without relying on the supply ramp's edge; drawing nothing or next to nothing once running;
moving Iref by no more than 0.05 % at ff_hot.

The zero-current state: IB1 at VDD, so mpr, mpk, the tail and mpcn carry nothing; vgn and vcn are at
0 V, so the folding sinks are off and the OTA has no output current either way. Nothing inside the
loop can leave it; the old circuit left it only by the capacitor kick on the supply ramp (or by
leakage, 30 us after a late VREF).

The circuit (spice/bias.spice, section START-UP):
- **su, the "mirror is off" node.** Pulled up by a stack of 8 PMOS 0.42/20 in series, gates at VSS
  (39 nA at ss_cold, 67 nA at tt, 105 nA at ff_hot once running: the only current the start-up draws,
  from VDD to VSS through msd, none of it through Iref's path). Pulled down by msd, two units of the
  NMOS mirror (3.2/16) on vgn: a current comparison of Iref/10 against the pull-up. With the mirror
  off, su sits at VDD.
- **msu** (NMOS 1/2, gate su, drain IB1): 60 to 70 uA from IB1 with su at VDD (scratch DC, Vds 1 V),
  far above the 2.6 uA that the OTA can push into IB1, so IB1 falls and the PMOS legs conduct; vgn
  rises, msd takes su down and msu turns off.
- **Release point.** su crosses VDD/2 when the bias carries 6.1 % (ss_rclow), 8.1 % (ss_cold), 8.8 %
  (ff_hot_lowv), 13.1 % (tt), 18.2 % (ff_hot), 20.1 % (ss_cold_highv), 23.9 % (ff_rchigh) of its
  design Iref (scratch: IB1 swept by a source with the loop open, Iref against a one-unit replica's
  design value). Once running, su sits at 4.0 mV (ss_cold), 8.1 mV (tt), 13.8 mV (ff_hot), 16.8 mV
  (ff_rchigh): msd's capacity is 5 times the pull-up or more at every corner.
- **msa** (NMOS 1/1, gate f1, drain IB1): a slew aid. f1 (mp1's folding node) sits at 0.15 to 0.23 V
  once running; it rises only while mp1 carries more than its folding sinks, i.e. while REF sits some
  tens of mV under vmid, at any current. msa then pulls IB1 down, as the OTA at a few % of its current
  can't (IB1 carries over 30 pF: Cc's 20 pF and the gates of the four 40/20 units). Without it, the
  bias took 11 to 28 us to reach 1 % after a late VREF (below). With REF at or above vmid (running,
  overshoot, VREF at 0 V) f1 is low and msa is off.
- **Leakage.** With and without the start-up (all of XMPS*, XMSD*, XMSU, XMSA removed), op with
  .nodeset (scratch): Iref 5.3675876 against 5.3674867 uA at ff_hot (+0.0019 %), I1 +0.0027 %;
  ff_rchigh +0.0016 % and +0.0026 %. Limit 0.05 %.
- **Stability.** bias_loop after the change: pm 64.33 deg (tt), 59.91 (ss_cold), 65.51 (ff_hot), from
  64.32, 59.90, 65.51 before.

The stack's length is a trade: its channel capacitance (W L, about 0.56 pF for 8 x 0.42/20) over its
current sets how long su takes to rise once VDD is up. 16 devices halve the current (19 to 51 nA)
but took su to VDD/2 only 9 us after the locked row's 10 us ramp at ss_cold (start at 19 us, settled
at about 24 us against the 30 us measurement); 8 devices start it 1 to 2 us after the ramp.

Behaviour with VREF at 0 V (case 2 before VREF arrives): the loop asks for zero current and the
start-up for about 10 %, so the bias relaxes between about 7 and 20 % of its current (scratch,
ss_cold, 8-device stack without msa). When VREF arrives, msa and the loop bring it to its current
(case 2: 0.85 to 3.76 us at the seven corners).

### The project row bias_start_cases

benches/bias_start_cases.sp, parameter case (the row's `at = {case = [1, 2, 3]}`); every node at 0 V
(uic); the bias with the real dac1 on IB1 (D = 1 into 13 mV through an ammeter), other sinks into 4/4
PMOS diodes, as bias_start.
- case 1: VDD and VREF ramp from 0 over 1 ms; event = the ramp's end.
- case 2: VDD ramps in 10 us with VREF at 0 V; VREF ramps in 1 us from 50 us; event = 51 us.
- case 3: VDD and VREF ramp in 10 us while a bench switch (1 ohm, 1e12 ohm off) holds IB1 at VDD;
  it opens at 50 us, the event.
- err_pct: the largest |I1 - I1_design|/I1_design over 20 to 30 us after the event, I1_design =
  2 VREF/2/(48 (R1 + Rsw)) from a one-unit replica in the deck (as bias_loop). A bias that stays off
  gives 100 (the planted fault gives 99.999); the reference is the design value, not the deck's own
  operating point, so a false operating point can't hide a wrong transient. Also t_1pct_us, the last
  time after the event that the error was above 1 %.

The time allowed: 20 us after each event, as the locked row allows after its ramp and as the
architecture's block table allows the bias from 0 V. The modulator's 8 us of start-up (tstart in
mod_bench) is counted from the operating point, with the bias already at its current; at a power-up
the bias's own start-up comes before it, so power-up to the first valid bit is the bias's start
(at most 20 us allowed, 5.7 us measured at worst) + 8 us + 64 clocks. Measured, every case is within
1 % by 5.7 us after its event at all seven corners, inside 8 us as well.

Figures (`signoff sim ... bias_start_cases --corner tt,ss_cold,ff_hot`; err_pct, t_1pct_us):

| corner | case 1 | case 2 | case 3 |
|---|---|---|---|
| tt | 0.0304 %, 0 us | 0.0304 %, 2.46 us | 0.0304 %, 3.82 us |
| ss_cold | 0.0283 %, 0 us | 0.0283 %, 2.64 us | 0.0283 %, 3.87 us |
| ff_hot | 0.0349 %, 0 us | 0.0349 %, 3.76 us | 0.0349 %, 4.24 us |
| ff_hot_lowv (crossings) | 0.0926 %, 0 us | 0.0926 %, 2.43 us | 0.0926 %, 3.25 us |
| ss_cold_highv (crossings) | 0.0062 %, 0 us | 0.0062 %, 3.09 us | 0.0062 %, 4.08 us |
| ss_rclow (crossings) | 0.0891 %, 0 us | 0.0891 %, 2.06 us | 0.0891 %, 3.22 us |
| ff_rchigh (crossings) | 0.0165 %, 0 us | 0.0165 %, 0.85 us | 0.0165 %, 5.73 us |

(the settled error is the bias's systematic error against the one-unit replica, -0.04 to -0.10 %
in bias_loop's iref_err_pct, plus dac1's ratio, 2.0002). Locked row bias_start: err_pct 6.8e-10,
1.3e-9, 1.6e-9 % (tt, ss_cold, ff_hot); 0.7e-9 to 1.4e-9 % at the four crossings.

### Failures met on the way, with cause and fix

- **The old start-up's ramp kick, run through the new cases** (the base commit's circuit, scratch,
  tt): case 1 met (0.030 %), case 3 met (3.6 us: the kick charged su during the hold, and it stayed
  charged), case 2 missed, 93.8 % 20 us after VREF. Cause: after the ramp the bias sat at zero
  current with VREF at 0 V, and nothing was left to start it. Fix: the level-sensing start-up above.
- **case 3's figure moved with the bench switch's on and off resistance** (0.56 % at ss_cold with
  1 ohm/1e12, 0.71 % with 100 ohm, 0.27 % with 1 kohm/1e15, on a settled circuit whose unit currents
  were equal to the case without the switch). Cause: the trapezoidal rule's undamped ringing in the
  ammeter's capacitive current after the switch's step: the reading alternates about a wrong value
  and never decays. Fix: `.option method=gear` in bias_start_cases (0.028 %, as cases 1 and 2).
- **The locked bench bias_start read 0.15 % (tt), 0.13 % (ss_cold) and 0.36 % (ss_cold, 8-device
  stack) on a settled circuit** after the new start-up. Same cause (the start-up's fast edge on IB1);
  with gear the same runs give 1e-9 %. Fix: `.option method=gear` in bias_start (the row, its ramp and
  its time are unchanged) and `as_printed = ["err_pct"]` for its bench, as a figure near 1e-9 % is
  real.
- **First sizing, a 16-device pull-up and one msd unit: case 2 took up to 15.1 us** (ss_rclow;
  11.1 at tt, 11.5 at ss_cold, 12.5 at ff_hot_lowv; scratch), and with 8 devices and two units it took 27.6 us at ss_cold (error 68 % in the
  window). Cause: with VREF at 0 V the loop pulls the bias down to 5 to 20 % of its current; once VREF
  arrives, the OTA pulls IB1 (over 30 pF) with its folding sink's current, a few % of 2.6 uA, and
  the start-up has already let go (it releases at 6 to 24 %): growth from a few % is slow. Fix: msa on f1 (2.1 to 3.8 us at all seven corners).
- **A pull-up with its gate on vgn** (an inverter from vgn) was tried on paper against DC sweeps
  (scratch): for one 0.42/20 with its gate at 0.6 V, 7.6 nA at ss_cold against 208 nA at ff_hot, a
  spread of 27 between the corner that must release and the one that must stay off, against 2.7
  (314 and 850 nA) for a gate at VSS. Not kept.
- **A single PMOS 0.42/20 pull-up** draws 0.31 uA (ss_cold) to 0.85 uA (ff_hot) with its gate at VSS
  (scratch DC): too much to leave running. Hence the stack.

### The planted fault

tests/faults/bias_startup_pullup_gate.patch (replaces bias_startup_cap_to_vss.patch, which patched
the old kick capacitor): XMPS1's gate on VDD instead of VSS. Applied with `patch -p1` to a copy of the
branch (tracked files, /tmp), `signoff sim -j 2 signoff/meret_shunt.toml bias_start_cases bias_start
--corner tt,ss_cold,ff_hot`: bias_start_cases err_pct 99.999 % in all nine runs (I1 50 to 100 pA),
bias_start 99.998 % at all three corners. `signoff run --only faults` was started and stopped: it
first runs every spec row on a clean copy, whole-modulator transients included (tens of minutes).
The patch was regenerated after the last comment edit of bias.spice (it had applied with fuzz 1)
and checked again the same way on the final tree: bias_start_cases 99.999 % in all nine runs.

### ota2_loop on the real bias (R5)

benches/ota2_loop.sp now instantiates bias (IBT2 into copy v's ota2 through the ammeter VIBT, F sources
FBTI and FBTC copying it to copies i and c), dac1 for the reference leg (outputs at 13 mV), VREF from
10 ohm with 10 pF, the other sinks into 4/4 PMOS diodes. leg_need_ua scales its R2, I2 and I3 terms
by the measured Iref over i1/2 (all three follow 1/R, as the legs' own bias now does); iref_ua is
printed. `signoff sim ... ota2_loop --corner tt,ss_cold,ff_hot`:

| corner | pm_dm | pm_cm | leg_ua | leg_need_ua | iref_ua |
|---|---|---|---|---|---|
| tt | 102.25 | 70.77 | 3.621 | 3.050 | 4.807 |
| ss_cold | 101.53 | 71.98 | 3.436 | 2.824 | 4.412 |
| ff_hot | 103.36 | 70.37 | 3.956 | 3.371 | 5.367 |

With the ideal 1 uA sink (same run set, before the change): pm_dm 101.35 / 99.11 / 105.30, pm_cm
70.57 / 71.09 / 70.64, leg 3.761 / 3.875 / 3.688 against a nominal need of 3.161. At the crossings
(`crossings`): pm_dm 100.37 to 104.85, pm_cm 70.40 to 71.75, leg against need 3.761/3.338
(ff_hot_lowv), 3.607/2.838 (ss_cold_highv), 4.475/3.624 (ss_rclow), 3.027/2.635 (ff_rchigh).

### The bias's operating point at ff_hot_lowv (pending item crossing_bias_op)

- Transients from VDD already up (cases 2 and 3 at ff_hot_lowv): the bias reaches 10.623 uA of I1
  (design 10.633) within 2.4 and 3.2 us and stays there; case 1 likewise. No transient reaches or
  stays in a half-current state, so that state was the operating-point solver's, not the circuit's.
- On the branch's base commit (253574b, old start-up), run again here: ota1_loop and blk_dac1 at
  ff_hot_lowv converge without the transient-op fallback (blk_dac1 ratio 2.0002 to 2.0003, I1 10.623
  uA; ota1_loop pm_dm 72.96, pm_cm 60.32): the recorded fallback predates that commit. bias_loop there
  still fell back (gmin and source stepping failed in both steps; iref 18.88 uA, no pm).
- With the new start-up, the zero-current state is no longer a DC solution, and every op at the four
  crossings converged with no gmin failure and no transient op (the run's logs searched for "Transient
  op" and "gmin stepping failed": none). bias_loop at ff_hot_lowv: iref_err_pct -0.104 %, pm 65.25.
- The benches now show it: ota1_loop prints iref_err_pct (Iref against the one-unit replica's design
  value) and gives no pm_dm or pm_cm beyond 3 %; blk_dac1 gets a .nodeset on REF and IB1 and prints
  iref_err_pct. `crossings ota1_loop blk_dac1 --corner tt,ss_cold,ff_hot,ff_hot_lowv`:
  ota1_loop iref_err_pct -0.046 / -0.046 / -0.052 / -0.111 %, pm_dm 72.36 / 70.65 / 72.53 / 72.96,
  pm_cm 61.88 / 65.27 / 60.43 / 60.32; blk_dac1 iref_err_pct -0.041 / -0.041 / -0.046 / -0.104 %,
  ratio 2.0002 to 2.0003 at all four.

### Other runs after the change

- input noise (`signoff sim ... noise --corner tt,ss_cold,ff_hot --at temp=85`): 2.101, 2.209,
  1.981 uVrms, as before (2.10, 2.21, 1.98).
- crossings, all four corners: bias_loop pm 59.53 to 66.05, ota1_loop pm_dm 59.69 to 80.07 and pm_cm
  60.32 to 65.34, ota1_start 0.98 to 3.76 mV.
- ota1_start (`signoff sim ... ota1_start --corner tt,ss_cold,ff_hot`): 0.06, 2.97, 2.97 mV at worst.
- offset (`signoff sim ... offset --corner tt`, 30 samples): sigma 0.182 mV.
- mod_dc at tt (`signoff sim ... mod_dc --corner tt`): mean 0.39814, idd 131.20 uA; the branch's base
  commit (253574b) in the same way: 0.39826, 131.13 uA (the difference in supply current is the
  start-up's 67 nA at tt). The other whole-modulator benches and corners were not run.

The capacitor kick of the first cut (below, "First start-up leaked 12 nA") is gone: this start-up replaced it.

## ota1 and dac1

- **CMFB slow to leave a rail (over 5 µs)**: the pair went into triode (about 60 pF on the tail and
  first-stage outputs) against about 2.5 µA of correction. Fix: clamps on the first-stage outputs
  (about 0.45 V to 1 V) and the CMFB driving 4 of the tail's units.
- **Noise dominated by the NMOS loads.** Fix: loads degenerated by about 85 kΩ a unit (their noise
  current cut by (1 + gm·R)² ≈ 8).
- **Nulling resistor too large** lifted the loop's high-frequency floor (2 dB gain margin), and an
  indirect (cascode) compensation resonated near 20 MHz. Fix: 4.1 pF with a 6 kΩ nulling resistor.
- **A break at the output pins misses the CMFB loop**, whose sense resistors are inside the op-amp
  (ota1 and ota2 alike). Fix: ota2_loop injects in series with VCM and reads the CMFB's comparison
  node; ota1_loop measures the CM impedance and a replica's CMFB current per volt (T = x/(1 − x)),
  checked at crossover against a copy with the CMFB gate cut.
- **A diode-connected dac1 reference at 5 µA sat 1.42 V below VDD**, too low for the bias's sink at
  ss_cold. First fix: an NMOS follower; replaced when dac1 moved onto the reference's gate line.
- **CMFB start from VSS at ss_cold left 34 mV at 5 µs** (ota1_start, first cut; limit 10 mV; 375 mV
  after the retune for C1 at 40 pF): during the hold the first-stage outputs sat on a w 1 l 1 low
  clamp about 0.35 V under the output devices' threshold, and the CMFB's 2.5 µA a side could lift them
  only slowly, so the output CM slewed past VCM. Fix: a w 10 l 0.5 follower clamp from vbn holding
  them about 0.15 V under their operating level (7.7 mV at ss_cold).
- **At the crossings** (`make crossings`), OTA1's pm_dm and pm_cm were 55.0° and 54.3° at ss_rclow
  (ss, R and C low) and its CM start error 16.2 mV at ff_rchigh (ff, R and C high). Causes: the
  MIM Miller capacitor is 11.5 % small at the cap-low corner while slow, cold transistors have about
  1.3 times gm1, which pushed the crossovers up (ss with R high and C low gave 52°, R low and C high
  64°); and the clamp followers took their gate from vbn, which carries the loads' resistor drop, so
  at ff with R high they leaked 0.23 µA into the first-stage outputs: a static −14.5 mV CM error
  reached from both rails (and A0 down to 61 dB there). Fixes: Cc 5.2 to 5.8 pF, CMFB sense
  capacitors 0.3 to 0.58 pF; a bias line vbk for the clamps from a follower copy over a replica of the
  output NMOS, with no resistor (5 to 20 nA of leakage at every corner, one 2.5 µA branch); two diode
  units on vbn, whose 14 loads' gates kicked it by 44 mV at a start (+2.5 µA). pm_dm 61.1° and pm_cm
  58.4° at worst, CM start 6.06 mV at worst, A0 70.8 dB or more, over all seven corners (ota1_loop,
  ota1_start, at the three corners and the four crossings, with the benches' ideal bias sinks of
  then; on the real bias, below).

## ota2, dac2, dac3, comp, retime

- **comp had hysteresis above 1 mV** (each decision repeated the last): the NAND SR latch loaded the
  latch nodes with a state-dependent capacitance. Fix: an inverter on each latch node, then a NOR
  SR latch (blk_comp: ±1 mV through 400 kΩ decided right at every corner).
- **ota2_loop found a false, latched operating point** (outputs at 0.3 V, pair starved): the 1e9 H
  inductor across C2 tied the input CM to the output CM. Fix: a 10 MΩ bench resistor across C2
  (48·R2) keeps the summing nodes at VCM at the operating point.
- **dac2/dac3 IB ports sat 1.17 V below VDD at ss_cold** with l = 2 units (long-L PMOS threshold).
  Fix: w = 2, l = 0.5 units (1.06 V).
- **OTA2's output legs fell short once integrator 1 was scaled to 0.125 V** (R2 halved to 105 kΩ):
  2.64 to 2.76 µA against the 3.16 µA that ota2_loop reckons (1.2 × the peak), found in the first
  clean-clone CI run's logs. Fix: the sinks from ten to fourteen 1 µm fingers and the PMOS common
  sources from 16/0.35 to 20/0.35 (five 4 µm fingers): legs 3.69 to 3.88 µA, pm_dm 99 to 105°,
  pm_cm 70.6 to 71.1°, A0 65.6 to 68.0 dB, 9.2 to 9.5 µA in all (ota2_loop at tt, ss_cold, ff_hot).
- **dac2's NMOS sink switches** take their gates from inverters inside dac2, so they too are both on
  while D and DB cross low, and the sink never sees both switches off.

## Benches and tools

- **ngspice evaluated `.meas ... param=` twice in a deck with a `.control` run**, the second time
  as "failed", so a later figure rested on a failed measure. Fix: mod_bench takes the constants as
  `.csparam` vectors and measures the supply current with `meas` inside `.control`.
- **A bit changed at a rising clock edge in mod_dc at ff_hot** (the first CI run on a clean clone:
  the post script refused a bit between the logic levels at 31.1 µs). In that run, BS, the
  comparator's Q, retime's master and slave all changed within one 1 ns time step across the clock's
  edge, so the decision passed both latches at once; the two phases come from a NOR pair that keeps
  them apart, which a step longer than their gap can't see. Time steps across the clock edges were up
  to 1.06 ns. Fix: mod_bench sets `.option trtol=1`: steps across the edges are then at most 0.52 ns,
  and a rerun of the same case to 31.3 µs had no bit change at a rising edge (62 changes, all at the
  falling edge), at 1.8 times the run time.
- **Plain ngspice and signoff disagreed for devices with nf > 1** (ota2 leg 2.90 against 2.69 µA):
  signoff's `.spiceinit` sets `ngbehavior=hsa`. Hand runs use the same setting.
- **ngspice control-language traps**: `vector(2)` is [0, 1], not zeros; `>` in `.control` is a
  redirection (use `gt`); vectors made after one analysis are not seen in the next (use `set`).

## The input_noise row: attempts

The row: at most 2.0 µVrms input-referred, 100 Hz to 10 kHz, at 85 °C, from `.noise` (an estimate:
ngspice has no periodic noise analysis). Each attempt's figure is `signoff sim
signoff/meret_shunt.toml noise --corner C --at temp=85`, tt / ss_cold / ff_hot; the split by block
is read from the bench's per-device list.

| attempt | what changed, and why | vn_uvrms (tt / ss_cold / ff_hot) |
|---|---|---|
| first cut | pair 4,000 µm² a device, degenerated loads; the bias fed DAC1 through an NMOS mirror into DAC1's own diode | 2.85 (tt); bias 1.98, OTA1 1.54, R1 1.06, DAC1 0.53, inmux 0.22 |
| 1 | DAC1's sources made copies of the bias reference unit on its gate line, so the mirror, the IB1 sink and DAC1's diode no longer reach I1 | 2.23 / 2.33 / 2.13 (bias 1.01, DAC1 0.36) |
| 2 | bias OTA: pair 80/0.15 to 640/0.18 (gm/Id 17 against 12.8 at 85 °C), load mirror and folding sinks longer, compensation 5 to 12.8 pF, same current | 2.13 / 2.24 / 2.01 (bias 0.76) |
| 3 | reference and DAC units 32/16 to 40/20 (the kit's longest bin) for flicker; bias OTA tail 2 to 4 µA, pair 320/0.18, 20 pF | 2.10 / 2.21 / 1.99 (OTA1 1.63, R1 1.06, bias 0.67, DAC1 0.34, inmux 0.22) |
| tried, not kept | an RC filter on the gate line to DAC1 (10 kΩ, 100 kΩ, 1 MΩ with 20 pF) | 2.12, 2.25, 2.82 at tt: the resistor's own noise lands on the gates in band |

OTA1, R1 and the input switches alone come to 1.96 µV at tt, so the row can't be closed from the bias
and DAC1. OTA1's part is the PMOS pair's flicker noise (4,000 µm² a device already puts 14.6 pF on
each summing node, which sets the loop's crossover). The plan's answer to a row missed this way is
the chopped first integrator, its first work after the specification is built; until then the row
stays in signoff/pending with its best figure.

## Second review, case 1: OTA1's distortion

The case: with GBW = 2·f_int, the virtual ground moves by (Vin − D·25 mV)/3 through a pair near weak
inversion (tanh(v/67 mV)), which averaged over the bitstream adds about 86 µV·(u − u³) at the input
and a third harmonic near −67 dBc at −3 dBFS. Runs (scratch, not project benches):
- OTA1's first stage with its outputs held at VCM, the differential input swept ±30 mV about the
  summing nodes' 12.5 mV (tt): i = g·(v − c3·v³) per side, g = 149.8 µS and c3 = 24.0 /V² at 27 °C,
  g = 130.8 µS and c3 = 17.7 /V² at 85 °C; 2.2 % compression at ±30 mV.
- The whole modulator at tt, −20 mV (u = −0.8), 120 clocks, saving the summing nodes: the
  differential summing-node voltage sits near 0.75 mV and spikes to ±10 to 19 mV at the DAC's edges
  (34 mV peak to peak, 3.0 mV rms, time average of v³ = −6.4e-8 V³ after 12 µs).
- Estimate: the input-referred error is c3·⟨v³⟩ = −1.5 µV at u = −0.8, so α·(u − u³) with
  α ≈ 5.3 µV (3.9 µV at 85 °C, with its c3) against the case's 86 µV; at −3 dBFS the third harmonic is
  α·A³/4 ≈ 0.47 µV on 17.7 mV: about −91 dBc at 27 °C and −94 dBc at 85 °C.
The fix already in the circuit: integrator 1 scaled to 0.125 V (C1 doubled), as the case suggests.
The estimate takes the DC curve for the fast spikes; the model still has to carry the measured curve
(its pending row says so), and an SNDR from it replaces this estimate.

## The crossings

`make crossings` (signoff sim on `signoff/crossings/crossings.toml`, outside CI) ran each block's
shortest bench at four corners beyond the signed-off three: ff_hot_lowv (ff, 1.62 V, 85 °C, R and C
low), ss_cold_highv (ss, 1.98 V, −40 °C, R and C high), ss_rclow (ss, 1.62 V, −40 °C, R and C low)
and ff_rchigh (ff, 1.98 V, 85 °C, R and C high). The first run found OTA1's phase margins and CMFB
start, and the bias loop bench's operating point, missing (mended above). The last run, on the
committed circuits, met every row there: ota1_pm_dm 58.9° and ota1_pm_cm 60.3° at worst (ss_rclow; ota1_loop on
the real bias, ff_hot_lowv not trusted, below), ota1_cmfb_start 3.67 mV at worst (ss_rclow), ota2_pm_dm 98.2°, ota2_pm_cm 69.8°, bias_pm 59.5°
(ss_rclow), bias_start 0.0006 % at worst; blk_comp decided ±1 mV right at all four (delay 0.77 to
1.62 ns); blk_retime had no error (delay 1.10 to 2.73 ns); blk_inmux's ideal test-mode mean 0.4957
to 0.5037; blk_dac23's DAC2 step 0.960 to 1.063 µA. blk_dac1 read an I1/Iref of 2.031 to 2.035 at ff_hot_lowv (2.0002 at
the other six corners), but its operating point there fell back to ngspice's transient op (as
ota1_loop's does at that corner since it runs on the real bias, below): the figure is not trusted,
and the bias's operating point at ff_hot_lowv stays open (signoff/pending). The whole modulator
was not run at the crossings.

- **ota1_loop and ota1_start stood in for the bias with ideal 5 µA sinks and a copy of its
  reference leg that had gone stale** (32/16 under 16/0.5, when the bias's unit had become 40/20
  under 8/0.5), found at the review of the whole change. Fix: both benches run on the real bias
  (IB1 to DAC1, IBT1 to ota1; ota1_loop's replica op-amps take IBT1's current through F sources),
  and leg_need_ua takes I1 as measured on DAC1's supply, since I1 and the legs' bias both follow
  1/R. With Iref following R, the legs' margin over 1.2 x the peak current is thin: 17.40 against
  16.89 µA at tt, 15.84 against 15.80 at ss_cold, 19.40 against 18.43 at ff_hot, and at the crossing
  ff_rchigh 14.73 against 14.89 µA, a 1 % miss (listed); the ideal 5 µA sink had hidden it. The
  phase margins moved little (pm_dm 71.4, 69.4, 72.2°; pm_cm 60.6, 64.0, 59.5° at tt, ss_cold,
  ff_hot). At ff_hot_lowv ota1_loop's operating point falls back to the transient op (summing-node
  CM 6.7 mV, half the current), even with .nodeset on the bias's forced node and gate line; its
  figures there are not trusted (listed). ota1_start converges at all seven corners (3.67 mV worst).

## Blocks: ports, levels and currents

What each block's netlist said of itself before its header was cut to a title line (the netlists keep
each size's reason beside its device). Figures are from the runs of the first cut named in the sections
above; the review of the first cut and this issue's runs update them where they say so.

**inmux** (inmux: input switches of meret-shunt: normal mode (pins to the integrator) and test mode)

(a res_high_po divider of VREF in place of the pins). TEST = 0 (normal): SWN (one NMOS a side, gate at
VDD through the inverter tb) joins INP -> OUTP, INN -> OUTN; SWT open; the divider's supply switch open,
so the divider draws nothing. Rsw (about 100 ohm at tt) is part of full scale, FS = I1*(R1 + Rsw);
bias's Rrep is 48 copies of this same device (nfet w=20 l=0.5 nf=4, gate at VDD): keep the two files
equal. TEST = 1 (test): SWN open (pins disconnected), SWT (the same device) joins OUTP to tap A and OUTN
to tap C of the divider, whose supply switch mpw is closed. Divider (every resistor is R1's own unit Ru
= res_high_po w=runit_w l=runit_l, about 2.5 kohm; units in series and in parallel only, so every ratio
below is exact and corner-free): VREF -mpw- T -> A -> Rm -> B -> Rb -> VSS, tap P = A, tap N = C = B
through sN T  = 48 Ru + Ru/6 (6 in parallel) = 48.1667 Ru Rm = 1 Ru,  Rb = Ru/2 (2 in parallel),  sN =
Ru || 24 Ru = 0.96 Ru Open taps: Vd0 = V(A) - V(B) = VREF*Rm/(T+Rm+Rb) = 1.2 V/49.667 = 24.16 mV, V(A) =
36.2 mV, V(B) = 12.1 mV (CM 24.2 mV), 9.7 uA from VREF in test mode. Thevenin: Z_AA = T||(Rm+Rb) =
1.45470 Ru; Z_CC = (T+Rm)||Rb + sN = 1.45497 Ru (equal within 0.0003 Ru, 0.7 ohm, so DAC1's common-mode
current I1/2 a side moves both taps alike); transfer Z_AC = T*Rb/(T+Rm+Rb) = 0.48490 Ru. Ideal mean.
DAC1 sends I1 into the summing nodes and it leaves through R1 + Rswt into the taps: Ip + In = I1, Ip -
In = m*I1. Equal summing-node voltages give Vd0 + (I1/2)(Z_AA - Z_CC) = m*I1*(R1 + Rswt + Z_AA/2 +
Z_CC/2 - Z_AC) (the differential tap current m*I1 is in the loading term). With I1 = VREF/(48*(R1 +
Rsw)) (k = 1/2, N = 48, M = 2), R1 = Ru, Rswt = Rsw, eps = Rsw/Ru = 100.3/2498 = 0.0402: m =
[48*(1+eps)*Rm/(T+Rm+Rb) + (Z_AA - Z_CC)/(2 Ru)] / [1 + eps + (Z_AA+Z_CC)/(2 Ru) - Z_AC/Ru] =
[48*1.0402*0.020134 - 0.00014] / [1.0402 + 1.45484 - 0.48490] = 1.00514/2.01014 = 0.5000 Only eps is not
a ratio of units; over eps = 0.035 to 0.045, m = 0.4989 to 0.5011. Mode changes: argued, not simulated:
the TEST inverters and the divider's RC (kohms on pF) should settle in well under a microsecond, against
the 64 settling clocks (9.8 us). Ports: VDD VSS VREF (1.2 V) TEST (0/VDD logic) INP INN (pins, -50 to
+50 mV CM, +-20 mV differential) OUTP OUTN (to R1, carrying DAC1's common-mode current, about 5 uA a
side).

**ota2** (ota2: the second integrator's op-amp, fully differential two-stage Miller, NMOS input pair,)

resistive-sense CMFB. Sized to its load (design review F6), not as a tenth of OTA1. Input CM = VCM = 0.9
V (OTA1's output CM through R2): an NMOS pair, since a PMOS pair has no headroom there at 1.62 V. Output
CM = VCM by the CMFB; linear to +-0.25 V a side. Currents at tt (about 9.3 uA in all): IBT reference
diode 1.0 uA (sunk by bias), NMOS bias leg 0.26, first-stage tail 0.5, CMFB tail 0.25, output legs 2 x
3.8 uA (each above 1.2 x the peak current, 3.16 uA with integrator 1 at 0.125 V and R2 at 105 kohm, that
C2, R2, DAC2, DAC3 through R3, the sense resistor and the Miller capacitor ask of it: ota2_loop
leg_need_ua). Ports: VDD VSS; INP, INN the summing nodes (about 0.9 V); OUTP, OUTN (0.9 V +- 0.25 V);
VCM (0.9 V, gate only); IBT (bias sinks about 1 uA; sits 0.77 to 1.03 V below VDD, ff_hot to ss_cold).
INP up gives OUTP up. Inner nets that benches probe: cms (the sensed output CM, the CMFB pair's gate),
x1 and x2 (first-stage outputs).

**dac2** (dac2: the second integrator's feedback DAC, complementary steering (design review F5).)

A PMOS source and an NMOS sink, each of I2/2 = IB (about 0.5 uA): D = 1 steers the source into OUTP and
the sink out of OUTN, D = 0 the other way. The differential step is I2, and no common-mode current flows
through R2 (source and sink cancel). IB: bias sinks about 0.5 uA out of it; the port sits 1.0 to 1.25 V
below VDD over the corners. OUTP, OUTN: OTA2's summing nodes, near VCM = 0.9 V. D, DB: 0/VDD from
retime, crossing low. The source's PMOS switches make before they break as D, DB cross low; the sink's
NMOS switches are driven through local inverters (gate of the OUTN switch = not DB, of the OUTP switch =
not D), so they too are both on for that instant and the sink never sees both switches off. Current from
VDD: 0.5 uA (source) + 0.25 uA (the sink's bias leg); the sink's 0.5 uA comes from the summing node,
that is from OTA2's output through C2 and from OTA1 through R2. Unit PMOS: w=2 l=0.5 at 0.25 uA (|Vgs|
about 0.9 V at tt, 1.06 V at ss_cold, as OTA2's IBT diode): l=0.5 rather than longer, since SKY130's
PMOS threshold rises with L and a longer unit would sit 1.2 V below VDD at ss_cold, leaving bias's sink
at IB too little room at 1.62 V. The outputs are virtual grounds, so the unit's output resistance
matters little; it keeps 0.5 V of Vsd over its saturation voltage with the output at 0.9 V and VDD =
1.62 V.

**dac3** (dac3: the a3 path, a PMOS source of I3 = IB (about 0.25 uA) steered into OUTP at D = 1, into OUTN)

at D = 0: the comparator's side of R3 (near 0.95 V). IB: bias sinks about 0.25 uA out of it; the port
sits 1.0 to 1.25 V below VDD over the corners. D, DB: 0/VDD from retime, crossing low: the PMOS switches
make before they break. Current from VDD: 0.25 uA. Unit PMOS: w=2 l=0.5 at 0.25 uA, as in dac2 (|Vgs|
about 0.9 V at tt, 1.06 V at ss_cold); with the output at 0.95 V and VDD = 1.62 V it keeps about 0.45 V
of Vsd over its saturation voltage.

**comp** (comp: the modulator's single-bit quantizer.)

StrongARM latch with an NMOS input pair (input CM about 0.95 V, fed through R3 of a few hundred kohm),
evaluating while CLK is high; a NOR SR latch, behind an inverter on each latch node, holds the decision
through the reset half. Q = 1 when INP > INN. No static current: 0.17 to 0.41 uA average at 6.5 MHz (CV
f; blk_comp, ss_cold to ff_hot). Port levels: INP, INN 0.7 to 1.2 V; CLK 0/VDD (the pin, 2 ns edges); Q,
QB 0/VDD. The latch nodes DN, DP sit at VDD while CLK is low; on CLK rising the side whose input is
higher pulls its node low (INP higher: DN low, Q set). The SR latch changes only on that edge.

**retime** (retime: clock buffer, flip-flop on CLK falling, DAC drivers that cross low, and BS.)

Takes the comparator's Q and QB (valid from about 1 ns after CLK rising to the next such edge) and gives
D = Q, DB = not Q from CLK falling (+ about 0.5 ns) for one period: the DAC pulse runs from 0.5 to 1.5
clock. D and DB cross low: the one that falls does so before the other rises, so both are low for an
instant and the DACs' PMOS switches make before they break. BS = D, for the decimator. Port levels: CLK
0/VDD (the pin, 2 ns edges); Q, QB 0/VDD; D, DB, BS 0/VDD. Flip-flop: master transparent while phi1 is
high (CLK high), slave while phi2 is high (CLK low); phi1 and phi2 come from a NOR pair that keeps them
apart (never both high), so no phase lets the comparator's next decision through: it is not transparent
on both phases, whatever the comparator's delay. Both latches are differential (Q and QB are written,
two clocked inverters hold), so Q and QB see equal loads. Start: the latches hold whatever the operating
point gives them until the first CLK edges write them (Q, QB are written in the first CLK-high phase);
benches give the latch nodes a defined start (.ic on xretime.m / xretime.mb, xretime.s / xretime.sb).
All gates at or near minimum size: the loads are a few fF inside, about 45 fF on D, DB (the DAC switch
gates and their wires) and 20 fF on BS: 0.9 to 1.5 uA at 6.5 MHz (CV f, blk_retime).

**modulator** (meret-shunt: the whole modulator. Not a cell of its own: it only instantiates the leaf blocks with)

the integrators' R and C (values from the solver's spice/params.spice) and is .include'd by the benches.
Ports: supplies, then inputs, then the bitstream. Signs (half circuit, "Example of CT Delta-Sigma
Modulator", section "Also with the Toolbox"): x1 ~ V(o1p) - V(o1n), x2 ~ V(o2n) - V(o2p), y = x2 - a3 v
at the comparator (cp - cn). A positive input (INP > INN) raises x1, then x2; the comparator answers Q =
1, retime gives D = 1, and each DAC then takes its current into the side that pulls its integrator back.
Wire loads are estimates of the routed nets (C_w* below), pending the drawn core.


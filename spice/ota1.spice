* ota1: the first integrator's op-amp (integrator 1 of meret-shunt).
* Fully differential two-stage Miller amplifier: PMOS input pair on resistively degenerated NMOS
* loads, NMOS common-source output stage with NMOS and PMOS cascodes, Miller capacitors with
* nulling resistors, resistive-sense CMFB acting on part of the pair's tail.
* OUTP - OUTN = A (INP - INN); A0 71 to 85 dB over the seven corners (the three signed-off ones and
* the specification's crossings) with R2 as the load (ota1_loop).
*
* Ports
* INP, INN: the summing nodes (pin common mode + 13 mV: -60 to +75 mV, +-10 mV a side).
* OUTP, OUTN: VCM common mode, +-0.125 V a side in operation, linear to +-0.25 V.
* VCM: 0.9 V from bias, gate of the CMFB pair only (no DC current).
* IBT: bias sinks Iref (5 uA) out of it, into a diode of two PMOS units: the port sits about
*      1.19 V below VDD at tt (1.29 V at ss_cold, 1.10 V at ff_hot).
* Current from VDD at tt: 93.6 uA measured with the 5 uA of IBT that bias sinks (35 pair, 2 x 20
*      output legs, 2.5 CMFB, 5 x 2.5 bias branches, 5 IBT diode).
*
* Sizes, and why
* - Units: PMOS w 4 l 2 at 2.5 uA (0.18 V over threshold, 0.15 to 0.19 V of saturation voltage);
*   NMOS load unit w 10 l 20 over 85 um of w 0.35 res_high_po (about 85 kohm, 0.21 V); plain NMOS
*   unit w 5 l 20 at 2.5 uA. Every ratio is a whole number of repeated unit instances: a wider
*   device falls in another of the kit's model bins and width terms (a 40/20 load against a 5/20
*   diode made an 11 % tail/load imbalance and a 48 mV output CM error in the first cut).
* - Input pair w 1000 l 4 (4000 um2 a side) at 17.5 uA, n-well tied to the common source: flicker
*   noise sets the area (design review F3); weak inversion (gm/Id about 17) for thermal noise;
*   no body effect, so the tail keeps 0.35 V at the top of the input range at ss_cold. It puts
*   about 14.6 pF on each summing node (Cgs 11.8 pF, Cgb 2.8 pF), which the loop bench includes.
* - Loads: 7 degenerated units a side (17.5 uA). The 0.21 V across each unit's resistor cuts the
*   MOS's noise current by (1 + gm R)^2 = 8; the loads then give 17 % of the op-amp's noise power.
* - Output legs: 8 PMOS units (20 uA; 18.2 uA measured at VCM + 0.125 V) against 1.2 x the
*   integrator's peak current (17.2 uA with C1 = 40 pF and R2 = 105 kohm, review F3); NMOS w 100 l 0.5 (gm/Id 22, gm 0.49 mS: the output pole on about 8 pF of C1 in
*   series with the summing node) under a w 40 l 0.5 cascode (gate vbn); PMOS cascode w 64 l 1.
* - Compensation: 5.8 pF (two 38 um MIM units) with 4.1 kohm (w 1.41 l 17 res_high_po) a side, from
*   the first-stage output to the opposite-phase output. Cc sets both loops' crossover (gm1/Cc for
*   DM; the Miller capacitance also holds the first stage's common mode): with slow, cold MOS (gm1
*   1.3 x) and the MIM at its low corner, 5.2 pF let the DM crossover reach 5.3 MHz and the CM one
*   0.85 MHz, 55 and 54 deg (ss_rclow); 5.8 pF gives 61 and 58 deg there, for a crossover 10 % lower
*   (ugf/f_int 1.6 to 3.0 over the corners, was 1.7 to 3.4). With C1 = 40 pF the output pole is about
*   gm5/(C1 in series with Csum) = 7 MHz; the zero of the resistor sits above it. A larger resistor
*   lifts the loop's high-frequency floor (at ss_cold, where gm1 is 1.3 x, the crossover jumps to
*   10 MHz at 4.1 pF / 6 kohm with 42 deg); a smaller Cc raises the crossover and loses the margin.
* - CMFB: 2 x 370 kohm sense (w 0.35 l 400) with 0.58 pF across each (0.3 pF left a lag of the sense
*   resistors into the pair's gate capacitance near the CM crossover: about 1 deg more margin); NMOS pair w 20 l 1 (weak
*   inversion) on a 2.5 uA tail; its cmc diode drives 4 units of the tail (5 uA of 35 at balance,
*   0 to 10 uA): a CM loop of 0.75 to 1 MHz, under the pair's source-node pole (4 MHz).
* - Clamps on the first-stage outputs xn, xp (off in operation): a PMOS with its gate at VSS keeps
*   them below about 1 V, an NMOS follower w 6 l 0.5 from its own replica line vbk about 0.1 V under
*   their level in operation. vbk is a replica of M5 (w 100 l 0.5 at 1/8 of M5's current density,
*   xn - 0.08 to 0.1 V) under a 10.7 x copy of the follower, so the follower carries 1/10.7 of
*   2.5 uA / 8 (5 to 20 nA) at every corner. It was on vbn, whose 0.21 V of degeneration drop
*   follows the resistor corner and xn does not: vbn - xn went from 0.33 V (ss, R low) to 0.50 V
*   (ff, R high), where the follower leaked 0.23 uA a side into xn, xp (A0 61 dB, and a static CM
*   error of -14.5 mV that the CMFB's 5 uA of authority could not take out). Without them a start with
*   the outputs at a rail drives the pair into triode (60 pF on the tail and xn, xp) or the output
*   devices far off, and the CMFB's 5 uA took over 5 us to recover (the first start-up failure).
.subckt ota1 VDD VSS INP INN OUTP OUTN VCM IBT

* ---- bias ----
* IBT: the reference diode, two PMOS units
XMB1 IBT IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 IBT IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vbn: two PMOS units into two degenerated NMOS load units (diodes, the loads' density); also the
* output NMOS cascode gate. Two, not one: the 14 loads' gate-source capacitance (about 15 pF) couples
* their source nodes' swing at a start into vbn, and one diode (about 100 kohm) took 2 us to settle
* it (6 to 8 mV of CM error 5 us after a release at ff, R and C high); two halve that time
XMBN vbn IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB vbn vbn xmnbs VSS sky130_fd_pr__nfet_01v8 w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRNBd xmnbs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85.0
XMBN_2 vbn IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB_2 vbn vbn xmnbs2 VSS sky130_fd_pr__nfet_01v8 w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRNBd_2 xmnbs2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85.0
* vbn2: one PMOS unit into a plain NMOS unit diode, for the sinks with no room for degeneration:
* the CMFB tail (0.3 V) and the PMOS cascode bias (0.05 to 0.3 V)
XMBN2 vbn2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB2 vbn2 vbn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* vbpc, the PMOS cascode gate: a w 1 l 4 PMOS diode at 2.5 uA, 1.5 V below VDD
XMNC vbpc vbn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPC vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vbk, the clamp followers' gate: one PMOS unit into a copy of the follower (w 64 = 10.7 x w 6) over
* a replica of M5 (w 100 l 0.5 at 2.5 uA: 1/8 of M5's density, kmid 0.08 to 0.1 V under xn); no
* resistor, so it follows xn over process, supply, temperature and the resistor corner alike
XMBK vbk IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNK1 vbk vbk kmid VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=6 ad=18.56 as=18.56 pd=128.6 ps=128.6
XMNK2 kmid kmid VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=29 as=29 pd=200.6 ps=200.6

* ---- first stage ----
* tail, fixed part: 12 PMOS units (30 uA); the CMFB adds 4 units at 1.25 uA each at balance
XMT1 tail IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 tail IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 tail IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 tail IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 tail IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT6 tail IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT7 tail IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT8 tail IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT9 tail IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT10 tail IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT11 tail IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT12 tail IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair (see above)
XM1 xn INP tail tail sky130_fd_pr__pfet_01v8 w=1000 l=4.0 nf=100 ad=145 as=145 pd=1029 ps=1029
XM2 xp INN tail tail sky130_fd_pr__pfet_01v8 w=1000 l=4.0 nf=100 ad=145 as=145 pd=1029 ps=1029
* loads: 7 degenerated NMOS units a side
XM3_1 xn vbn xm3_1s VSS sky130_fd_pr__nfet_01v8 w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR3_1d xm3_1s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85.0
XM3_2 xn vbn xm3_2s VSS sky130_fd_pr__nfet_01v8 w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR3_2d xm3_2s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85.0
XM3_3 xn vbn xm3_3s VSS sky130_fd_pr__nfet_01v8 w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR3_3d xm3_3s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85.0
XM3_4 xn vbn xm3_4s VSS sky130_fd_pr__nfet_01v8 w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR3_4d xm3_4s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85.0
XM3_5 xn vbn xm3_5s VSS sky130_fd_pr__nfet_01v8 w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR3_5d xm3_5s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85.0
XM3_6 xn vbn xm3_6s VSS sky130_fd_pr__nfet_01v8 w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR3_6d xm3_6s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85.0
XM3_7 xn vbn xm3_7s VSS sky130_fd_pr__nfet_01v8 w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR3_7d xm3_7s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85.0
XM4_1 xp vbn xm4_1s VSS sky130_fd_pr__nfet_01v8 w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR4_1d xm4_1s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85.0
XM4_2 xp vbn xm4_2s VSS sky130_fd_pr__nfet_01v8 w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR4_2d xm4_2s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85.0
XM4_3 xp vbn xm4_3s VSS sky130_fd_pr__nfet_01v8 w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR4_3d xm4_3s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85.0
XM4_4 xp vbn xm4_4s VSS sky130_fd_pr__nfet_01v8 w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR4_4d xm4_4s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85.0
XM4_5 xp vbn xm4_5s VSS sky130_fd_pr__nfet_01v8 w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR4_5d xm4_5s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85.0
XM4_6 xp vbn xm4_6s VSS sky130_fd_pr__nfet_01v8 w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR4_6d xm4_6s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85.0
XM4_7 xp vbn xm4_7s VSS sky130_fd_pr__nfet_01v8 w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR4_7d xm4_7s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85.0
* clamps: PMOS w 2 l 0.5 (gate VSS, conducts above about 1 V); NMOS follower w 6 l 0.5 from vbk:
* holds xn, xp about 0.1 V under their level in operation, near M5's threshold, so a start with
* the outputs at VSS leaves them there and not at 0.3 V (w 1 l 1 from vbn: 0.35 V under, 34 to
* 375 mV of CM error 5 us after release at ss_cold); w 2 from vbk is too weak at ff (9 to 31 mV),
* w 6 under a w 32 copy leaked 30 nA (A0 69 dB at ff, R high), under w 64 it keeps 71 dB
XKLP VSS VSS xn xn sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKLN VSS VSS xp xp sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKHP VDD vbk xn VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKHN VDD vbk xp VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- output stage (legs: 9 PMOS units, 22.5 uA a side): xn (the INP side) drives OUTP: INP up, xn down, OUTP up ----
XM5P op1 xn VSS VSS sky130_fd_pr__nfet_01v8 w=100.0 l=0.5 nf=10 ad=29 as=29 pd=200.6 ps=200.6
XM7P OUTP vbn op1 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM9P OUTP vbpc op2 VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM11P_1 op2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11P_2 op2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11P_3 op2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11P_4 op2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11P_5 op2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11P_6 op2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11P_7 op2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11P_8 op2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11P_9 op2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5N on1 xp VSS VSS sky130_fd_pr__nfet_01v8 w=100.0 l=0.5 nf=10 ad=29 as=29 pd=200.6 ps=200.6
XM7N OUTN vbn on1 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM9N OUTN vbpc on2 VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM11N_1 on2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11N_2 on2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11N_3 on2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11N_4 on2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11N_5 on2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11N_6 on2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11N_7 on2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11N_8 on2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11N_9 on2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- Miller compensation: Cc with its nulling resistor, xn -> OUTP and xp -> OUTN ----
XRCP xn kcp VSS sky130_fd_pr__res_high_po w=1.41 l=17
XCCP1 kcp OUTP sky130_fd_pr__cap_mim_m3_1 w=26.82 l=26.82
XCCP2 kcp OUTP sky130_fd_pr__cap_mim_m3_1 w=26.82 l=26.82
XCCP3 kcp OUTP sky130_fd_pr__cap_mim_m3_1 w=26.82 l=26.82
XCCP4 kcp OUTP sky130_fd_pr__cap_mim_m3_1 w=26.82 l=26.82
XRCN xp kcn VSS sky130_fd_pr__res_high_po w=1.41 l=17
XCCN1 kcn OUTN sky130_fd_pr__cap_mim_m3_1 w=26.82 l=26.82
XCCN2 kcn OUTN sky130_fd_pr__cap_mim_m3_1 w=26.82 l=26.82
XCCN3 kcn OUTN sky130_fd_pr__cap_mim_m3_1 w=26.82 l=26.82
XCCN4 kcn OUTN sky130_fd_pr__cap_mim_m3_1 w=26.82 l=26.82

* ---- CMFB ----
* sense: OUTP and OUTN to vcms
XRSP1 OUTP rsp1 VSS sky130_fd_pr__res_high_po w=0.35 l=99.27
XRSP2 rsp1 rsp2 VSS sky130_fd_pr__res_high_po w=0.35 l=99.27
XRSP3 rsp2 rsp3 VSS sky130_fd_pr__res_high_po w=0.35 l=99.27
XRSP4 rsp3 vcms VSS sky130_fd_pr__res_high_po w=0.35 l=99.27
XRSN1 OUTN rsn1 VSS sky130_fd_pr__res_high_po w=0.35 l=99.27
XRSN2 rsn1 rsn2 VSS sky130_fd_pr__res_high_po w=0.35 l=99.27
XRSN3 rsn2 rsn3 VSS sky130_fd_pr__res_high_po w=0.35 l=99.27
XRSN4 rsn3 vcms VSS sky130_fd_pr__res_high_po w=0.35 l=99.27
XCSP OUTP vcms sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCSN OUTN vcms sky130_fd_pr__cap_mim_m3_1 w=17 l=17
* error amplifier: NMOS pair on one plain NMOS unit (2.5 uA)
XMCT1 ct vbn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC1 cmc vcms ct VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2 cmr VCM ct VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* PMOS unit diodes; cmc drives 4 units of the tail
XMC3 cmc cmc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC4 cmr cmr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTC1 tail cmc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTC2 tail cmc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTC3 tail cmc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTC4 tail cmc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends ota1

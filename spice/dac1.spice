* dac1: the first integrator's feedback DAC. A PMOS current source of I1 = 2 x I(IB) (about 10 uA),
* steered by a PMOS switch pair: D = 1 (D at VDD, DB at 0) into OUTP, D = 0 into OUTN.
* OUTP, OUTN: OTA1's summing nodes (pin common mode + about 13 mV, -0.1 to +0.1 V over the range).
* IB: bias sinks Iref (about 5 uA) out of it. The port sits about 0.75 V below VDD at every corner
*     (1.05 V at tt, 0.9 V at ss_cold, 1.2 V at ff_hot).
* D, DB: 0/VDD from retime, crossing low: both switches are on for an instant at each change, so the
*     source never sees both off (make before break).
* Current from VDD: I1 (10 uA) + the reference Iref (5 uA, counted in bias) + the level shifter's
*     pull-down (0.6 uA at ss_cold, 2 uA at tt, 3 uA at ff_hot).
*
* Noise ("Example of CT Delta-Sigma Modulator", section "Implementation issues"): the source is two
* units of a long PMOS, w 20 um l 20 um at 5 uA, gm/Id about 5 /V (2 Id/gm = 0.4 V at tt, 0.44 V at
* 85 C): about 50 uS for I1, 0.8 pA/rtHz of thermal noise at 85 C, 2 nV/rtHz through R1. Its flicker
* noise is small at 400 um2 a unit. The reference unit's noise arrives doubled (the mirror ratio).
*
* Headroom: the steering switch is the source's cascode. With its gate at 0 V it conducts with its
* source about 1.0 V (tt) to 1.12 V (ss_cold) above the summing node, so at VDD = 1.62 V the unit
* source keeps about 0.42 V of Vsd against its 0.28 V saturation voltage. There is no room for a
* separate cascode between the source and the switch at 1.62 V.
*
* Reference: the unit MR is the DAC unit. Its gate G sits 1.36 to 1.49 V below VDD (0.13 V above VSS
* at ss_cold), too low for bias's sink, so the port IB is level-shifted up from G by an NMOS follower
* (MF): the loop port -> MF -> G -> MR -> port holds MR's current at the port's current, as a diode
* would, with the port near VDD - 0.75 V. MR's drain (the port) then sits within 0.35 V of the DAC
* units' drains, and at 0.012 /V of channel-length modulation (l = 20 um) the ratio error is below
* 0.5 %. MF's noise is suppressed by the loop's gain (gm(MR) x the port's resistance, about 200).
* CP (to VDD) sets the loop's dominant pole at the port; RZ puts a zero under the follower's pole.
.subckt dac1 VDD VSS D DB OUTP OUTN IB

* reference unit: identical to each source unit
XMR IB G VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* level shifter: NMOS follower from the port to G, pulled down by RPD (G is 0.13 to 0.62 V)
XMF VDD IB G VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RPD about 200 kohm: 0.65 uA at ss_cold (G = 0.13 V), 3 uA at ff_hot (G = 0.62 V)
XRPD G VSS VSS sky130_fd_pr__res_high_po w=0.35 l=214
* compensation of the reference loop: dominant pole at the port, zero from RZ
XCP IB cpz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRZ cpz VDD VSS sky130_fd_pr__res_high_po w=0.35 l=50

* source: two units, I1 = 2 Iref; repeated instances (own mismatch draws), common centroid with XMR
XMS1 A G VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS2 A G VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* switches, in an n-well tied to A (no body effect, lowest Vsg): gate DB into OUTP, gate D into OUTN
* w 8 um l 0.5 um: weak inversion at 10 uA (lowest Vsg), 16 fF of gate, about 4 fF onto the
* summing node at each edge
XSP A DB OUTP A sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSN A D OUTN A sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends dac1

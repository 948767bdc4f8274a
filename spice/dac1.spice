* dac1: the first integrator's feedback DAC. Two PMOS source units, copies of bias's reference unit
* on its gate line, give I1 = 2 x Iref (about 10 uA), each steered by its own PMOS switch pair:
* D = 1 (D at VDD, DB at 0) into OUTP, D = 0 into OUTN.
*
* Ports:
* IB: bias's IB1, the gate line of the reference unit (a voltage, no DC current: 0.24 V at ss_cold,
*     0.49 V at tt, 0.73 V at ff_hot); these two gates load it with about 8.4 pF.
* OUTP, OUTN: OTA1's summing nodes (pin common mode + about 13 mV, -0.1 to +0.1 V over the range).
* D, DB: 0/VDD from retime, crossing low: both switches of a unit are on for an instant at each
*     change, so a source never sees both off (make before break). Each line drives two switch
*     gates of 8/0.5 (8 um2 of gate a line, twice the earlier single-source dac1's).
* VDD: I1 (10 uA) and nothing else. VSS: no device here (kept for the blocks' port order).
*
* Ratio (architecture section 2, M = 2): bias's reference leg is the unit mpr (40/20 nf=2) under the
* cascode mprc (8/0.5 nf=2, gate at VSS, body at its source). Here each source unit is a copy of
* mpr with its gate on the same line, and each has its own pair of copies of mprc as its steering
* switches (gate at 0 V when on, body at the unit's drain): the switch that is on carries the
* unit's current at the cascode's current density, so the unit's Vsd equals mpr's, and only the
* drain of the switch differs (the summing node near 0 V here, 0.6 V in bias), which the short
* switch holds off the unit: I1/Iref = 2 with no mirror in between. Draw mpr and the two units in
* common centroid (the DAC1 and bias-mirror group of architecture section 9).
*
* Headroom: the switch is the source's cascode. With its gate at 0 V it conducts with its source
* about 1.0 V (tt) to 1.12 V (ss_cold) above the summing node, so at VDD = 1.62 V the unit keeps
* about 0.5 V of Vsd, 0.27 V over its saturation voltage (as mpr does in bias: bias_loop's
* vsd_margin_mv).
*
* Noise ("Example of CT Delta-Sigma Modulator", section "Implementation issues"): each unit's own
* noise (5 uA at gm/Id near 6.6 /V, thermal mostly) enters I1 once, about 0.24 uVrms input-referred
* a unit at 85 C; the gate line's noise (mpr's own, the bias OTA's, Rbias's) enters through both
* units, doubled. No filter on the gate line: a series resistor's own noise lands on the gates
* unfiltered in band (design notes, noise attempts).
.subckt dac1 VDD VSS D DB OUTP OUTN IB

* source unit 1: a copy of bias's mpr (40/20 nf=2, 800 um2), gate on the reference's gate line
XMS1 A1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=20 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* its switches: copies of mprc (8/0.5 nf=2), n-well at A1 as mprc's is at its source:
* gate DB into OUTP, gate D into OUTN
XSP1 A1 DB OUTP A1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSN1 A1 D OUTN A1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* source unit 2: the same (repeated instances, own mismatch draws)
XMS2 A2 IB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=20 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSP2 A2 DB OUTP A2 sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSN2 A2 D OUTN A2 sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends dac1

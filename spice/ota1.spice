* ota1: integrator 1's op-amp, fully differential two-stage Miller, PMOS pair, cascoded output, resistive-sense CMFB
.subckt ota1 VDD VSS INP INN OUTP OUTN VCM IBT

* ---- BIAS (IBT: bias sinks Iref = 5 uA from a diode of two PMOS units) ----
* PMOS unit w 4 l 2 at 2.5 uA: every ratio a whole number of unit instances (one model bin)
XMB1 IBT IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 IBT IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vbn: two units into two load-density diodes (loads and the NMOS cascodes' gate); two, to settle
* the kick of the loads' 15 pF of gate at a start twice as fast
XMBN vbn IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diode at the loads' density (w 10 l 20 over 85 kohm)
XMNB vbn vbn xmnbs VSS sky130_fd_pr__nfet_01v8 w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRNBd xmnbs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85.0
XMBN_2 vbn IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB_2 vbn vbn xmnbs2 VSS sky130_fd_pr__nfet_01v8 w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRNBd_2 xmnbs2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85.0
* vbn2: a plain NMOS unit diode, for sinks with no room for degeneration (CMFB tail, vbpc)
XMBN2 vbn2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* w 5 l 20 unit at 2.5 uA
XMNB2 vbn2 vbn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* vbpc, the PMOS cascodes' gate: a w 1 l 4 PMOS diode at 2.5 uA, about 1.5 V below VDD
XMNC vbpc vbn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPC vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vbk, the clamp followers' gate: a 10.7 x copy of the follower over a replica of M5 at 1/8 of its
* density, with no resistor, so the followers sit 0.08 to 0.1 V under xn at every corner
XMBK vbk IBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* w 64 = 10.7 x the follower's w 6
XMNK1 vbk vbk kmid VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=6 ad=18.56 as=18.56 pd=128.6 ps=128.6
* replica of M5 (w 100 l 0.5) at 2.5 uA
XMNK2 kmid kmid VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=29 as=29 pd=200.6 ps=200.6

* ---- FIRST STAGE ----
* tail: 12 units (30 uA) here, 4 more driven by the CMFB (5 uA at balance)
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
* pair: 4000 um2 a device for flicker noise, weak inversion (gm/Id about 17); n-well on the tail,
* no body effect at the top of the input range; 14.6 pF on each summing node (in the loop bench);
* nf 40 (w 25 a finger): 84 drawn fingers, not 204, for the extracted netlist's simulation time
XM1 xn INP tail tail sky130_fd_pr__pfet_01v8 w=1000 l=4.0 nf=40 ad=145 as=145 pd=1029 ps=1029
XM2 xp INN tail tail sky130_fd_pr__pfet_01v8 w=1000 l=4.0 nf=40 ad=145 as=145 pd=1029 ps=1029
* loads: 7 degenerated units a side (17.5 uA); 85 kohm cuts each unit's noise current by 8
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
* clamps, off in operation: PMOS (gate VSS) caps xn, xp near 1 V; NMOS followers from vbk hold them
* about 0.1 V under their operating level, so that a start from a rail recovers within 5 us
* w 2 l 0.5, n-well on its source
XKLP VSS VSS xn xn sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKLN VSS VSS xp xp sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* w 6 l 0.5: w 2 was too weak at ff
XKHP VDD vbk xn VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKHN VDD vbk xp VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- OUTPUT STAGE (xn drives OUTP: INP up, xn down, OUTP up) ----
* M5 w 100 l 0.5: gm/Id 22, its pole on C1 in series with the summing node about 7 MHz; M7 the NMOS
* cascode (gate vbn); M9 the PMOS cascode (vbpc); legs of 9 units: 22.5 uA, 1.2 x the integrator's peak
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

* ---- MILLER COMPENSATION (xn to OUTP, xp to OUTN) ----
* Cc 5.8 pF a side: four 26.82 um MIM units (two 38 um units in area and edge, the kit's model)
* for 55 deg at slow, cold MOS with the MIM low; 4.1 kohm nulling resistor (w 1.41 l 17)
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
* sense: 370 kohm a side as four w 0.35 l 99.27 strips in series (one 0.35/400 in value, heads
* included), 0.58 pF across each for the CM loop's phase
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
* error pair w 20 l 1 (weak inversion) on one plain unit (2.5 uA)
XMCT1 ct vbn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC1 cmc vcms ct VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2 cmr VCM ct VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* PMOS unit diodes; cmc drives 4 tail units (0 to 10 uA: a CM loop of 0.75 to 1 MHz)
XMC3 cmc cmc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC4 cmr cmr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTC1 tail cmc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTC2 tail cmc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTC3 tail cmc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTC4 tail cmc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends ota1

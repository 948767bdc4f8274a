* bias: V-to-I that sets full scale from resistor ratios, start-up, output sinks and VCM
.subckt bias VDD VSS VREF REF IB1 IB2 IB3 IBT1 IBT2 IBC VCM

* ---- REFERENCE LEG: IN DAC1 (mpr under mprc, drain REF); THE OTA HOLDS REF AT vmid VIA IB1 ----

* ---- COPY LEG ----
* mpk under mpkc: copies of mpr and mprc (same sizes, same Vsd), so Icopy = Iref into the mirror
XMPK nk IB1 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=20 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPKC vgn VSS nk nk sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- NMOS MIRROR: UNITS 3.2/16 AT vgn, CASCODES 3.2/2 AT vcn ----
* unit 3.2/16 nf=1: 0.24 uA at Vov about 0.1 V for headroom, 51 um2 for flicker; whole units, each
* group of N one instance with mult=N m=N (the kit's nfet bins change with nf, not with mult; its
* mismatch scales as 1/sqrt(mult)). Input: 20 units, diode over their cascodes
XMNDS nd vgn VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=16 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98 mult=20 m=20
XMNDC vgn vcn nd VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98 mult=20 m=20

* ---- CASCODE GATE vcn, ABOUT vgn + 0.15 V ----
* mpcn 1.6/8: 1/10 of the unit's W/L, about 0.5 uA from IB1
XMPCN vcn IB1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=8 nf=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
* mncn 1.2/10 diode at about 8 x the units' density: units at Vds 0.15 V at ss_cold (Vdsat 0.08 V)
XMNCN vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=10 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98

* ---- OTA: FOLDED CASCODE, PMOS PAIR AT 0.6 V, OUTPUT IB1 ----
* tail 12.8/8 nf=2 on IB1: about 4 uA for the pair's gm; Vsd 0.29 V at ss_cold (Vdsat 0.21 V)
XMPT nt IB1 VDD VDD sky130_fd_pr__pfet_01v8 w=12.8 l=8 nf=2 ad=3.71 as=3.71 pd=26.18 ps=26.18
* pair 320/0.18 nf=64: gm/Id 17 /V at 85 C (13 at l 0.15), 58 um2 for flicker, low |Vth| for the
* tail's room; mp1 takes REF, mp2 vmid (REF up -> IB1 up -> Iref down); bodies at the source
XMP1 f1 REF nt nt sky130_fd_pr__pfet_01v8 w=320 l=0.18 nf=64 ad=92.8 as=92.8 pd=640.6 ps=640.6
XMP2 f2 vmid nt nt sky130_fd_pr__pfet_01v8 w=320 l=0.18 nf=64 ad=92.8 as=92.8 pd=640.6 ps=640.6
* folding sinks 6 x 6.4/20 at vgn a side, about 2.6 uA (the pair's 2 and 0.6 up each branch): as
* few as carry the pair, as their gm adds (gm_sink/gm_pair)^2 to the input noise; cascodes at vcn
XMF1S f1 vgn VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=20 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38 mult=6 m=6
XMF1C ml vcn f1 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98 mult=4 m=4
XMF2S f2 vgn VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=20 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38 mult=6 m=6
XMF2C IB1 vcn f2 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98 mult=4 m=4
* load mirror 4/8: 32 um2 for flicker, no larger, as its gates set the mirror pole
XMPL1 ml ml VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL2 IB1 ml VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cc 100x100 um, about 20 pF from IB1 to VDD: with the units' gates, crossover near 0.5 MHz, under
* REF's pole
XCC IB1 VDD sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* ---- START-UP: su HIGH WHILE THE MIRROR CARRIES LITTLE; SLEW AID WHILE REF IS FAR UNDER vmid ----
* su's pull-up: 8 x 0.42/20 in series, gates at VSS: 39 nA (ss_cold) to 105 nA (ff_hot), all the
* start-up draws once running, none in Iref's path; no longer, so su rises soon after a 10 us ramp
XMPS1 ps1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS2 ps2 VSS ps1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS3 ps3 VSS ps2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS4 ps4 VSS ps3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS5 ps5 VSS ps4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS6 ps6 VSS ps5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS7 ps7 VSS ps6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS8 su VSS ps7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* msd: two mirror units on vgn, Iref/10 against the pull-up: su falls once the mirror carries about
* 6 to 24 % of its current (ss_rclow to ff_rchigh); once running su sits under 17 mV
XMSD su vgn VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=16 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98 mult=2 m=2
* msu 1/2: tens of uA from IB1 with su high, more than the OTA can push up; off once running
XMSU IB1 su VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* msa 1/1 on f1, which rises only while REF sits tens of mV under vmid (mp1 carrying more than its
* folding sinks): pulls IB1 down as the OTA's low current can't; off at f1's 0.15 to 0.23 V once
* running. The whole start-up moves Iref by 0.002 % at ff_hot
XMSA IB1 f1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- OUTPUT SINKS: MIRROR UNITS AT vgn, CASCODE UNITS AT vcn ----
* IBT1 = Iref: 20 units
XMOT1S not1 vgn VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=16 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98 mult=20 m=20
XMOT1C IBT1 vcn not1 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98 mult=20 m=20
* IBT2 = Iref/5: 4 units
XMOT2S not2 vgn VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=16 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98 mult=4 m=4
XMOT2C IBT2 vcn not2 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98 mult=4 m=4
* IBC = Iref/5: 4 units (the integrator clamps' bias)
XMOCS noc vgn VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=16 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98 mult=4 m=4
XMOCC IBC vcn noc VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98 mult=4 m=4
* IB2 = Iref/10: 2 units
XMO2S no2 vgn VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=16 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98 mult=2 m=2
XMO2C IB2 vcn no2 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98 mult=2 m=2
* IB3 = Iref/20: 1 unit
XMO3S1 no3 vgn VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=16 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98
XMO3C1 IB3 vcn no3 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98

* ---- VCM = 0.75 VREF ----
* 8 equal segments of 0.35/80, about 80 kohm each (1.9 uA from VREF)
XRV1 VREF v1 VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRV2 v1 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRV3 VCM v3 VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRV4 v3 v4 VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRV5 v4 v5 VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRV6 v5 v6 VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRV7 v6 v7 VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRV8 v7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=80
* decoupling 32x32 um, about 2 pF: the CMFB gates kick VCM
XCV VCM VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ---- RBIAS: 48 R1 UNITS IN SERIES, TOP AT REF ----
XRB1 REF rb1 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB2 rb1 rb2 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB3 rb2 rb3 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB4 rb3 rb4 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB5 rb4 rb5 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB6 rb5 rb6 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB7 rb6 rb7 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB8 rb7 rb8 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB9 rb8 rb9 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB10 rb9 rb10 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB11 rb10 rb11 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB12 rb11 rb12 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB13 rb12 rb13 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB14 rb13 rb14 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB15 rb14 rb15 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB16 rb15 rb16 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB17 rb16 rb17 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB18 rb17 rb18 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB19 rb18 rb19 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB20 rb19 rb20 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB21 rb20 rb21 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB22 rb21 rb22 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB23 rb22 rb23 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB24 rb23 rb24 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB25 rb24 rb25 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB26 rb25 rb26 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB27 rb26 rb27 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB28 rb27 rb28 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB29 rb28 rb29 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB30 rb29 rb30 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB31 rb30 rb31 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB32 rb31 rb32 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB33 rb32 rb33 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB34 rb33 rb34 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB35 rb34 rb35 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB36 rb35 rb36 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB37 rb36 rb37 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB38 rb37 rb38 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB39 rb38 rb39 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB40 rb39 rb40 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB41 rb40 rb41 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB42 rb41 rb42 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB43 rb42 rb43 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB44 rb43 rb44 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB45 rb44 rb45 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB46 rb45 rb46 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB47 rb46 rb47 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRB48 rb47 rr0 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
* ---- RREP: 48 COPIES OF INMUX'S SWN (20/0.5 nf=4, GATE AT VDD) AT THE GROUND END ----
XMRR1 rr0 VDD rr1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR2 rr1 VDD rr2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR3 rr2 VDD rr3 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR4 rr3 VDD rr4 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR5 rr4 VDD rr5 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR6 rr5 VDD rr6 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR7 rr6 VDD rr7 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR8 rr7 VDD rr8 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR9 rr8 VDD rr9 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR10 rr9 VDD rr10 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR11 rr10 VDD rr11 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR12 rr11 VDD rr12 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR13 rr12 VDD rr13 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR14 rr13 VDD rr14 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR15 rr14 VDD rr15 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR16 rr15 VDD rr16 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR17 rr16 VDD rr17 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR18 rr17 VDD rr18 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR19 rr18 VDD rr19 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR20 rr19 VDD rr20 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR21 rr20 VDD rr21 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR22 rr21 VDD rr22 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR23 rr22 VDD rr23 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR24 rr23 VDD rr24 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR25 rr24 VDD rr25 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR26 rr25 VDD rr26 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR27 rr26 VDD rr27 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR28 rr27 VDD rr28 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR29 rr28 VDD rr29 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR30 rr29 VDD rr30 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR31 rr30 VDD rr31 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR32 rr31 VDD rr32 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR33 rr32 VDD rr33 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR34 rr33 VDD rr34 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR35 rr34 VDD rr35 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR36 rr35 VDD rr36 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR37 rr36 VDD rr37 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR38 rr37 VDD rr38 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR39 rr38 VDD rr39 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR40 rr39 VDD rr40 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR41 rr40 VDD rr41 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR42 rr41 VDD rr42 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR43 rr42 VDD rr43 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR44 rr43 VDD rr44 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR45 rr44 VDD rr45 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR46 rr45 VDD rr46 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR47 rr46 VDD rr47 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XMRR48 rr47 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
* ---- K DIVIDER: TWO EQUAL STRINGS OF 48 R1 UNITS, vmid = VREF/2 (5 uA FROM VREF) ----
XRKA1 VREF ka1 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA2 ka1 ka2 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA3 ka2 ka3 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA4 ka3 ka4 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA5 ka4 ka5 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA6 ka5 ka6 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA7 ka6 ka7 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA8 ka7 ka8 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA9 ka8 ka9 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA10 ka9 ka10 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA11 ka10 ka11 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA12 ka11 ka12 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA13 ka12 ka13 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA14 ka13 ka14 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA15 ka14 ka15 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA16 ka15 ka16 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA17 ka16 ka17 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA18 ka17 ka18 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA19 ka18 ka19 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA20 ka19 ka20 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA21 ka20 ka21 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA22 ka21 ka22 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA23 ka22 ka23 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA24 ka23 ka24 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA25 ka24 ka25 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA26 ka25 ka26 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA27 ka26 ka27 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA28 ka27 ka28 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA29 ka28 ka29 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA30 ka29 ka30 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA31 ka30 ka31 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA32 ka31 ka32 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA33 ka32 ka33 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA34 ka33 ka34 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA35 ka34 ka35 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA36 ka35 ka36 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA37 ka36 ka37 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA38 ka37 ka38 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA39 ka38 ka39 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA40 ka39 ka40 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA41 ka40 ka41 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA42 ka41 ka42 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA43 ka42 ka43 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA44 ka43 ka44 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA45 ka44 ka45 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA46 ka45 ka46 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA47 ka46 ka47 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKA48 ka47 vmid VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB1 vmid kb1 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB2 kb1 kb2 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB3 kb2 kb3 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB4 kb3 kb4 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB5 kb4 kb5 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB6 kb5 kb6 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB7 kb6 kb7 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB8 kb7 kb8 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB9 kb8 kb9 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB10 kb9 kb10 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB11 kb10 kb11 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB12 kb11 kb12 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB13 kb12 kb13 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB14 kb13 kb14 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB15 kb14 kb15 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB16 kb15 kb16 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB17 kb16 kb17 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB18 kb17 kb18 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB19 kb18 kb19 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB20 kb19 kb20 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB21 kb20 kb21 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB22 kb21 kb22 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB23 kb22 kb23 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB24 kb23 kb24 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB25 kb24 kb25 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB26 kb25 kb26 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB27 kb26 kb27 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB28 kb27 kb28 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB29 kb28 kb29 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB30 kb29 kb30 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB31 kb30 kb31 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB32 kb31 kb32 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB33 kb32 kb33 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB34 kb33 kb34 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB35 kb34 kb35 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB36 kb35 kb36 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB37 kb36 kb37 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB38 kb37 kb38 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB39 kb38 kb39 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB40 kb39 kb40 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB41 kb40 kb41 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB42 kb41 kb42 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB43 kb42 kb43 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB44 kb43 kb44 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB45 kb44 kb45 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB46 kb45 kb46 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB47 kb46 kb47 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRKB48 kb47 VSS VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
.ends bias

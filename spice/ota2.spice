* ota2: second integrator's op-amp, two-stage Miller, NMOS input pair, resistive-sense CMFB
.subckt ota2 VDD VSS INP INN OUTP OUTN VCM IBT

* ---- BIAS ----
* reference diode: eight PMOS units (w=2 l=0.5, 0.125 uA each); l=0.5 and the low density keep
* |Vgs| near 0.86 V at tt and 1.0 V at ss_cold, so that bias's sink at IBT keeps about 0.6 V at 1.62 V
XMR IBT IBT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
* NMOS bias leg: two PMOS units (0.25 uA) into an NMOS unit diode (w=1 l=2: long, the mirror
* reference of the tail, the CMFB tail and the output sinks, all built of the same 1 um fingers)
XMB nb IBT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMB2 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- FIRST STAGE ----
* tail: two NMOS units, 0.5 uA; its drain sits at 0.24 V at ss_cold (1.62 V), 0.18 V above Vdsat
XM0 tl nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
* input pair: w=4 l=0.5 in weak inversion at 0.25 uA (gm near 7 uS); about 15 fF on each summing
* node, small against C2
XM1 x1 INP tl VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 x2 INN tl VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loads, half fixed, half from the CMFB: the fixed halves (one PMOS unit, 0.125 uA, from IBT) keep
* the CMFB loop's gain and the pole at its gate low. A unit, not a narrower device: SKY130's PMOS
* current does not scale with W below 2 um (a w=1 half unit gave 0.9 of a unit, see design notes)
XM3A x1 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4A x2 IBT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* CMFB halves: 1:1 with the CMFB diode XM12 (about 0.125 uA each), small, so the gate node is fast
XM3B x1 cmg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4B x2 cmg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- SECOND STAGE ----
* PMOS common source, 3.8 uA: w=20 l=0.35 (five 4 um fingers, the current density of the first
* cut's 16/0.35 at 2.7 uA within 12 %) holds |Vgs| near 1.0 V at ss_cold, so that x1, x2 stay near
* 0.6 V and the input pair keeps its Vds at 1.62 V
XM5 OUTP x1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XM6 OUTN x2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=5 ad=5.8 as=5.8 pd=40.6 ps=40.6
* sinks: fourteen 1 um fingers each (as the unit w=1 l=2), 3.8 uA at tt: above the 3.16 uA that
* ota2_loop reckons a leg must sink at its peak (1.2 x the peak; ten fingers gave 2.64 to 2.76 uA)
XM7 OUTP nb VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=2 nf=14 ad=4.06 as=4.06 pd=28.6 ps=28.6
XM8 OUTN nb VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=2 nf=14 ad=4.06 as=4.06 pd=28.6 ps=28.6
* Miller capacitors: 0.14 pF (8.4 um square MIM): GBW = gm1/(2 pi Cc) is 6.2 MHz loaded (the
* DM loop crosses near 5.2 MHz, f_int2 = 1/(2 pi R2 C2) about 1 MHz); bottom plate on the output
XCC1 x1 OUTP sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
XCC2 x2 OUTN sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4

* ---- CMFB ----
* sense: 1 Mohm a side (res_high_po w=0.35, 2870 squares); 0.25 uA at the 0.25 V peak, counted in
* the leg's need; its own 37 fF puts the sense pole near 8 MHz, above the CM crossover (1.3 MHz)
XRS1 OUTP cms VSS sky130_fd_pr__res_high_po w=0.35 l=1005
XRS2 OUTN cms VSS sky130_fd_pr__res_high_po w=0.35 l=1005
* CMFB pair: w=1 l=1, tail one NMOS unit (0.25 uA); cms up pulls cmg down, the loads' CMFB halves
* give more current, x1, x2 rise and the outputs fall
XM11 tc nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 cmg cms tc VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 cmd VCM tc VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diodes: XM12 sets the loads' CMFB halves; XM13 only matches XM10's drain to XM9's
XM12 cmg cmg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 cmd cmd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota2

* dac1: first integrator's feedback DAC, with the bias's reference unit that its sources copy
.subckt dac1 VDD VSS D DB OUTP OUTN IB REF

* ---- REFERENCE LEG (bias's): Iref out of REF into Rbias + Rrep; the bias OTA drives IB ----
* unit 40/20 nf=2: Vov about 0.25 V at 5 uA keeps IB above 0.2 V at ss_cold; longest bin, 800 um2 for flicker
XMPR nr IB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=20 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* cascode 8/0.5 nf=2, gate at VSS, body at its source: Vsd(mpr) = VDD - Vsg, 0.27 V over Vdsat at ss_cold
XMPRC REF VSS nr nr sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- SOURCE UNITS: copies of mpr on IB, so I1 = 2 Iref with no mirror between ----
* each unit's switches are copies of mprc (gate at 0 V when on): the unit sees mpr's Vsd
* D = 1 (DB low) steers into OUTP; D and DB cross low, so a unit never sees both switches off
XMS1 A1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=20 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSP1 A1 DB OUTP A1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSN1 A1 D OUTN A1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit 2: repeated instances, own mismatch draws
XMS2 A2 IB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=20 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSP2 A2 DB OUTP A2 sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSN2 A2 D OUTN A2 sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- DUMMIES: the layout's two end fingers (20/20, every terminal at VDD) are shorted; LVS drops them ----

.ends dac1

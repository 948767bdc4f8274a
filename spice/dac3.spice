* dac3: the a3 path, a PMOS source of I3 = IB (about 0.25 uA) steered into OUTP at D = 1, into OUTN
* at D = 0: the comparator's side of R3 (near 0.95 V).
* IB: bias sinks about 0.25 uA out of it; the port sits 1.0 to 1.25 V below VDD over the corners.
* D, DB: 0/VDD from retime, crossing low: the PMOS switches make before they break.
* Current from VDD: 0.25 uA.
* Unit PMOS: w=2 l=0.5 at 0.25 uA, as in dac2 (|Vgs| about 0.9 V at tt, 1.06 V at ss_cold); with
* the output at 0.95 V and VDD = 1.62 V it keeps about 0.45 V of Vsd over its saturation voltage.
.subckt dac3 VDD VSS D DB OUTP OUTN IB

* reference diode, one unit
XMR1 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* source, one unit: I3 = IB
XMS1 ps IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switches (PMOS, minimum size): gate DB into OUTP, gate D into OUTN
XSP1 ps DB OUTP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP2 ps D OUTN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends dac3

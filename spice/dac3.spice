* dac3: the a3 path, I3 steered across R3 into the comparator's inputs
.subckt dac3 VDD VSS D DB OUTP OUTN IB

* reference diode, one unit
XMR1 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* source, one unit: I3 = IB
XMS1 ps IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switches (PMOS, minimum size): gate DB into OUTP, gate D into OUTN
XSP1 ps DB OUTP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP2 ps D OUTN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends dac3

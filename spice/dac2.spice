* dac2: second integrator's feedback DAC, complementary steering
.subckt dac2 VDD VSS D DB OUTP OUTN IB

* reference diode: two units carry IB
XMR IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
* source: two units, I2/2 = IB
XMS ps IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
* the sink's bias leg: one unit, IB/2, into an NMOS diode of one NMOS unit
XMB1 nb IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS unit: w=1 l=4 at 0.25 uA (about 0.6 V Vgs): long, for matching; the sink is two units
XMN0 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN ns nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2

* source switches (PMOS, minimum size: 0.5 uA, about 1 fF of charge injection onto the summing node)
XSP1 ps DB OUTP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP2 ps D OUTN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sink switches (NMOS, minimum size): into OUTN when D = 1, OUTP when D = 0
XSN1 OUTN dx ns VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN2 OUTP dbx ns VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* local inverters: dx = not DB (= D, high at the crossing), dbx = not D (= DB, high at the crossing)
XI1P dx DB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1N dx DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2P dbx D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2N dbx D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends dac2

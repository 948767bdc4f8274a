* dac2: the second integrator's feedback DAC, complementary steering (design review F5).
* A PMOS source and an NMOS sink, each of I2/2 = IB (about 0.5 uA): D = 1 steers the source into OUTP
* and the sink out of OUTN, D = 0 the other way. The differential step is I2, and no common-mode
* current flows through R2 (source and sink cancel).
* IB: bias sinks about 0.5 uA out of it; the port sits 1.0 to 1.25 V below VDD over the corners.
* OUTP, OUTN: OTA2's summing nodes, near VCM = 0.9 V.
* D, DB: 0/VDD from retime, crossing low. The source's PMOS switches make before they break as D, DB
* cross low; the sink's NMOS switches are driven through local inverters (gate of the OUTN switch =
* not DB, of the OUTP switch = not D), so they too are both on for that instant and the sink never
* sees both switches off.
* Current from VDD: 0.5 uA (source) + 0.25 uA (the sink's bias leg); the sink's 0.5 uA comes from
* the summing node, that is from OTA2's output through C2 and from OTA1 through R2.
* Unit PMOS: w=2 l=0.5 at 0.25 uA (|Vgs| about 0.9 V at tt, 1.06 V at ss_cold, as OTA2's IBT
* diode): l=0.5 rather than longer, since SKY130's PMOS threshold rises with L and a longer unit
* would sit 1.2 V below VDD at ss_cold, leaving bias's sink at IB too little room at 1.62 V. The
* outputs are virtual grounds, so the unit's output resistance matters little; it keeps 0.5 V of
* Vsd over its saturation voltage with the output at 0.9 V and VDD = 1.62 V.
.subckt dac2 VDD VSS D DB OUTP OUTN IB

* reference diode: two units carry IB
XMR1 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* source: two units, I2/2 = IB
XMS1 ps IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 ps IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the sink's bias leg: one unit, IB/2, into an NMOS diode of one NMOS unit
XMB1 nb IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS unit: w=1 l=4 at 0.25 uA (about 0.6 V Vgs): long, for matching; the sink is two units
XMN0 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 ns nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 ns nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

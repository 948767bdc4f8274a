* comp: single-bit quantizer, StrongARM latch and NOR SR latch
.subckt comp VDD VSS INP INN CLK Q QB

* tail switch: narrow, so that the tail node falls in about 1 ns and the common-mode kick on the
* 400 kohm input nodes stays small; it is only a switch (no static current once decided)
XM0 t CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* input pair: l=0.5 (sigma(Vos) 13.2 mV with the latch, comp_offset, 30 samples at tt; the loop tolerates about 170 mV), w=1 keeps the
* gate-drain kick onto the 400 kohm sources below about 1 fF
XM1 xn INP t VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 xp INN t VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled NMOS: minimum size, regeneration time constant (node C / gm) well under 1 ns
XM3 dn dp xn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4 dp dn xp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cross-coupled PMOS: minimum size; restores the losing node to VDD, no current after the decision
XM5 dn dp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM6 dp dn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset switches (CLK low): minimum size, they recharge about 5 fF a node within a few ns
XM7 dn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM8 dp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the pair's drains are reset too, so that no charge of the last decision is left (no memory)
XM9 xn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10 xp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* buffers: DN and DP see one inverter each, whose input is in the same state on both sides at every
* evaluation (both high after reset), so the latch's state puts no offset or memory on the decision
XM11 dnb dn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM12 dnb dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM13 dpb dp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM14 dpb dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SR latch, two NOR2 (set = DNB high, reset = DPB high); in reset both inputs are low and it holds.
* Minimum size: it drives only the retime flip-flop's input (a few fF).
* Q = NOR(DPB, QB)
XM15 s1 dpb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM16 Q QB s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM17 Q dpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM18 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* QB = NOR(DNB, Q)
XM19 s2 dnb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM20 QB Q s2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM21 QB dnb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM22 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends comp

m_dc: the loop model's DAC currents, resistors, capacitors and summing-node capacitances
* For the real-number model (model/loop.sv), run by python/meret/model_bench.py at the corner of the
* run, through the header and the cells' netlist that signoff gives (the driver adds those lines).
*
* What the bench stands for: the bias (transistors; VREF from 10 ohm and 10 pF) with dac1 (its
* reference leg), dac2, dac3 and dacb on their gate lines as in the modulator; inmux (normal mode),
* the R1 units, R2 and R3 strips and the comparator (CLK low) on their nodes. Each integrator's
* summing nodes and the comparator's inputs are held by bench sources at their operating levels
* (integrator 1: the pins' common mode 0 V plus I1/2 (R1 + Rsw + 10 ohm), 13 mV; integrator 2: VCM;
* comparator: VCM plus I3 R3 / 2), so that each source's current is what the node receives. The
* inputs of each resistor come from source pairs: the pins through 10 ohm a side (R1, through inmux),
* a pair standing for OTA1's outputs (R2) and one for OTA2's (R3), all at their levels in the loop.
* D and DB and the recovery's EN come from bench sources.
* Runs: five operating points (D = 1 and 0 with EN low; D = 1 and 0 with EN high; D = 1 with 20 mV
* across each resistor pair) and one AC run at 1 MHz (each held pair driven differentially, 0.5 V a
* side: the capacitance a side is Im(i)/(w 0.5)).
* Figures (differential currents: into the p-side node less into the n-side one, as the model's
* equations use them): id1_1 id1_0 id2_1 id2_0 id3_1 id3_0 (A; D = 1, D = 0), ib1_1 ... ib3_0 (the
* recovery DAC's added current, EN high less EN low), r1 r2 r3 (ohm, from the 20 mV runs: R1 includes
* inmux's switch and the 10 ohm of the source), c1 c2 (F, a side), cs1 cs2 cy (F, a side: what the
* DACs, inmux, the resistors' ends, the comparator and the wire estimates of spice/modulator.spice put
* on each node; the op-amps' own input capacitance is measured in m_ota), i_bias_ua (Iref, for the
* record).
.include ../../spice/params.spice
.param dh=1 en=0 dv=0
.param vsum1=0.013 vsum2={0.75*vref} vsum3={0.75*vref + 0.0425}

VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10
CREF vref 0 10p
VD d 0 {dh*vdd}
VDB db 0 {(1-dh)*vdd}
VEN en 0 {en*vdd}
VTEST test 0 0
VCLK clk 0 0

XBIAS vdd 0 vref refb ib1 ib2 ib3 ibt1 ibt2 ibc vcm bias
VREFM refd refb 0
* the op-amps' reference sinks into PMOS diodes (ota1's and ota2's reference units)
XL1 ibt1 ibt1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 ibt2 ibt2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator 1's summing nodes (held), DAC1, the recovery DAC, inmux and R1 from the pins
VS1P s1p 0 dc {vsum1} ac 0.5
VS1N s1n 0 dc {vsum1} ac -0.5
XDAC1 vdd 0 d db s1n s1p ib1 refd dac1
VPINP pp 0 {dv/2}
VPINN pn 0 {-dv/2}
RPP pp inp 10
RPN pn inn 10
CPP inp 0 2p
CPN inn 0 2p
XMUX vdd 0 vref test inp inn mp mn inmux
XR1P mp s1p 0 sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XR1N mn s1n 0 sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
CW1P s1p 0 20f
CW1N s1n 0 20f

* integrator 2's summing nodes (held), DAC2, R2 from a pair standing for OTA1's outputs
VS2P s2p 0 dc {vsum2} ac 0.5
VS2N s2n 0 dc {vsum2} ac -0.5
XDAC2 vdd 0 d db s2p s2n ib2 dac2
VA2P a2p 0 {0.75*vref + dv/2}
VA2N a2n 0 {0.75*vref - dv/2}
XR2P a2p s2p 0 sky130_fd_pr__res_high_po w=0.35 l={r2_l}
XR2N a2n s2n 0 sky130_fd_pr__res_high_po w=0.35 l={r2_l}
CW2P s2p 0 10f
CW2N s2n 0 10f

* the comparator's inputs (held), DAC3, R3 from a pair standing for OTA2's outputs, the comparator
VS3P s3p 0 dc {vsum3} ac 0.5
VS3N s3n 0 dc {vsum3} ac -0.5
XDAC3 vdd 0 d db s3n s3p ib3 dac3
VA3P a3p 0 {vsum3 + dv/2}
VA3N a3n 0 {vsum3 - dv/2}
XR3P a3p s3p 0 sky130_fd_pr__res_high_po w=0.35 l={r3_l}
XR3N a3n s3n 0 sky130_fd_pr__res_high_po w=0.35 l={r3_l}
XCMP vdd 0 s3p s3n clk q qb comp
CQ q 0 3f
CQB qb 0 3f
CW3P s3p 0 5f
CW3N s3n 0 5f

* the recovery DACs on all three pairs, as in the modulator
XDACB vdd 0 d db en ibc ib2 ib3 s1n s1p s2p s2n s3n s3p dacb

* C1 (four MIM units) and C2 (one) alone, each from an AC source to ground
VC1 c1t 0 dc 0 ac 1
XC11 c1t 0 sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
XC12 c1t 0 sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
XC13 c1t 0 sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
XC14 c1t 0 sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
VC2 c2t 0 dc 0 ac 1
XC21 c2t 0 sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_w}

.nodeset v(refb)={vref/2}

.control
set num_threads=1
* a source's current is positive flowing into its + node from the circuit: what the node receives
op
let i1a = i(VS1P) - i(VS1N)
let i2a = i(VS2P) - i(VS2N)
let i3a = i(VS3P) - i(VS3N)
let iref = abs(i(VREFM))*1e6
echo "i_bias_ua = $&iref"
* AC at this point (D = 1, EN low): capacitance a side
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cs1 = -imag(i(VS1P))/(w*0.5)
let cs2 = -imag(i(VS2P))/(w*0.5)
let cy = -imag(i(VS3P))/(w*0.5)
let c1v = -imag(i(VC1))/w
let c2v = -imag(i(VC2))/w
echo "cs1 = $&cs1"
echo "cs2 = $&cs2"
echo "cy = $&cy"
echo "c1 = $&c1v"
echo "c2 = $&c2v"
alterparam dh=0
reset
op
let i1b = i(VS1P) - i(VS1N)
let i2b = i(VS2P) - i(VS2N)
let i3b = i(VS3P) - i(VS3N)
alterparam dh=1
alterparam en=1
reset
op
let i1c = i(VS1P) - i(VS1N)
let i2c = i(VS2P) - i(VS2N)
let i3c = i(VS3P) - i(VS3N)
alterparam dh=0
reset
op
let i1d = i(VS1P) - i(VS1N)
let i2d = i(VS2P) - i(VS2N)
let i3d = i(VS3P) - i(VS3N)
alterparam dh=1
alterparam en=0
alterparam dv=0.02
reset
op
let i1e = i(VS1P) - i(VS1N)
let i2e = i(VS2P) - i(VS2N)
let i3e = i(VS3P) - i(VS3N)
* the plots: op1 (D = 1), ac1, op2 (D = 0), op3 (D = 1, EN), op4 (D = 0, EN), op5 (D = 1, 20 mV)
let id1_1 = op1.i1a
let id2_1 = op1.i2a
let id3_1 = op1.i3a
let id1_0 = op2.i1b
let id2_0 = op2.i2b
let id3_0 = op2.i3b
let ib1_1 = op3.i1c - op1.i1a
let ib2_1 = op3.i2c - op1.i2a
let ib3_1 = op3.i3c - op1.i3a
let ib1_0 = op4.i1d - op2.i1b
let ib2_0 = op4.i2d - op2.i2b
let ib3_0 = op4.i3d - op2.i3b
let r1 = 0.02/(i1e - op1.i1a)
let r2 = 0.02/(i2e - op1.i2a)
let r3 = 0.02/(i3e - op1.i3a)
echo "id1_1 = $&id1_1"
echo "id1_0 = $&id1_0"
echo "id2_1 = $&id2_1"
echo "id2_0 = $&id2_0"
echo "id3_1 = $&id3_1"
echo "id3_0 = $&id3_0"
echo "ib1_1 = $&ib1_1"
echo "ib1_0 = $&ib1_0"
echo "ib2_1 = $&ib2_1"
echo "ib2_0 = $&ib2_0"
echo "ib3_1 = $&ib3_1"
echo "ib3_0 = $&ib3_0"
echo "r1 = $&r1"
echo "r2 = $&r2"
echo "r3 = $&r3"
.endc
.end

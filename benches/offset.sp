offset: input-referred offset of the first integrator and DAC1 before trim, DAC1 held at each code
* A DC bench (design review F2, architecture section 8): DAC1 is held at D = 1, then at D = 0 (never
* mid-code: both switches on adds switch mismatch that operation never sees). An integrator with a
* held DAC has no DC feedback, so the bench finds the input that nulls OTA1's differential output:
* V1 at D = 1, V0 at D = 0. Offset = (V1 + V0)/2; (V1 - V0)/2 is full scale, about 25 mV, a check
* on the same run. signoff runs the deck for 30 mismatch samples (the deck has no seed).
*
* What the bench stands for: the shunt (10 ohm a side, 2 pF of pin capacitance) into inmux (normal
* mode), R1 (one unit a side), C1 (four MIM units a side), ota1, dac1 and bias as transistors, VREF
* from 10 ohm and 10 pF. R2 runs from OTA1's outputs into a virtual ground at VCM (OTA2's summing
* node); bias's other outputs load into dac2, dac3 (held, outputs at VCM) and one 2/0.5 PMOS
* diode standing in for ota2's reference (ota2's has eight such units).
* Null: a bench servo (test equipment, not the IP): a VCVS from OTA1's differential output drives
* the differential input (through a 1e9 s low-pass, which the operating point does not see).
* Figures: vos_mv, fs_mv, and op_dev_mv (the largest distance of an OTA1 output from VCM at either
* operating point; no offset figure above 50 mV).
.include ../spice/params.spice
.include ../spice/bias.spice
.include ../spice/inmux.spice
.include ../spice/ota1.spice
.include ../spice/dac1.spice
.include ../spice/dac2.spice
.include ../spice/dac3.spice

VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10
CREF vref 0 10p
* D held at dcode (1: D at VDD, DB at VSS; 0: the other way), TEST = 0, through 50 ohm
.param dcode=1
VDS ds 0 {dcode*vdd}
RD ds d 50
VDBS dbs 0 {(1-dcode)*vdd}
RDB dbs db 50
VTS ts 0 0
RTS ts test 50

* shunt: common mode 0 V; differential input from the servo
VCMI cmi 0 0
ESRV sv0 0 o1n o1p 100
RSRV sv0 sv 1e9 noisy=0
CSRV sv 0 1
EIP ip1 cmi sv 0 0.5
VDIF ip ip1 0
EIN in cmi sv 0 -0.5
RINP ip inp 10
RINN in inn 10
CINP inp 0 2p
CINN inn 0 2p

XBIAS vdd 0 vref ref ib1 ib2 ib3 ibt1 ibt2 ibc vcm bias
XL6 ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUX vdd 0 vref test inp inn mp mn inmux
XR1P mp sp1 0 sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XR1N mn sn1 0 sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XC1P1 sp1 o1n sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
XC1P2 sp1 o1n sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
XC1P3 sp1 o1n sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
XC1P4 sp1 o1n sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
XC1N1 sn1 o1p sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
XC1N2 sn1 o1p sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
XC1N3 sn1 o1p sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
XC1N4 sn1 o1p sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
XOTA1 vdd 0 sp1 sn1 o1p o1n vcm ibt1 ota1
* dac1's source units on bias's gate line IB1 (copies of its reference unit)
XDAC1 vdd 0 d db sn1 sp1 ib1 ref dac1
* R2 into OTA2's summing nodes, a virtual ground at VCM (a source)
VG2 vg2 0 {0.75*vref}
XR2P o1n vg2 0 sky130_fd_pr__res_high_po w=0.35 l={r2_l}
XR2N o1p vg2 0 sky130_fd_pr__res_high_po w=0.35 l={r2_l}
* bias's other consumers: dac2 and dac3 held at D = 1 into VCM; one unit of ota2's reference diode
XDAC2 vdd 0 d db vg2 vg2 ib2 dac2
XDAC3 vdd 0 d db vg2 vg2 ib3 dac3
XLD2 ibt2 ibt2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire estimates (spice/modulator.spice)
CWSP sp1 0 20f
CWSN sn1 0 20f
CWOP o1p 0 334f
CWON o1n 0 334f
CWVCM vcm 0 20f

.control
set num_threads=1
op
let d1 = abs(v(o1p) - v(vcm))
let d2 = abs(v(o1n) - v(vcm))
let v1 = v(inp) - v(inn)
echo "D held at 1: V1 $&v1 V; OTA1 outputs $&v(o1p) V, $&v(o1n) V"
alterparam dcode=0
reset
op
let d3 = abs(v(o1p) - v(vcm))
let d4 = abs(v(o1n) - v(vcm))
let v0 = v(inp) - v(inn)
echo "D held at 0: V0 $&v0 V; OTA1 outputs $&v(o1p) V, $&v(o1n) V"
let dev = op1.d1
if op1.d2 > dev
  let dev = op1.d2
end
if d3 > dev
  let dev = d3
end
if d4 > dev
  let dev = d4
end
let devmv = dev*1e3
echo "op_dev_mv = $&devmv"
if devmv > 50
  echo "OTA1 output more than 50 mV from VCM at an operating point: no offset figure"
else
  let vos = (op1.v1 + v0)/2*1e3
  let fs = (op1.v1 - v0)/2*1e3
  echo "vos_mv = $&vos"
  echo "fs_mv = $&fs"
end
.endc
.end

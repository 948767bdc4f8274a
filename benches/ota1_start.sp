ota1_start: the first op-amp's CMFB started with both outputs at a rail, then released
* What the bench stands for: ota1 in its integrator (R1 a side to a 0 V source through 10 ohm, C1
* four MIM units a side, DAC1 with both switches on for a symmetric current into the summing nodes,
* R2 into a virtual ground at VCM, the wire estimates of spice/modulator.spice). Bias is the real
* block (IB1 to DAC1, IBT1 to ota1); VCM comes from a source.
* Both outputs are held at a rail by bench switches (10 ohm on) until trel, then released. Run 1:
* VDD; run 2: VSS. Figure: cm_err_mv = |output CM - VCM| 5 us after release, in mV, once for each
* start (a CMFB that sticks at a rail gives hundreds of mV).
.include ../spice/params.spice
.include ../spice/bias.spice
.include ../spice/ota1.spice
.include ../spice/dac1.spice

.param rail=1 trel=2u
VDD vdd 0 {vdd}
VCMS vcm 0 {0.75*vref}
* Bias as transistors (spice/bias.spice): its gate line IB1 drives DAC1's units, and its sink IBT1
* feeds ota1's reference, so Iref follows 1/R over the corners as in the modulator; VREF from 10 ohm
* with 10 pF. Its other sinks load into small PMOS diodes, as their consumers would. VCM from a
* source (the bias's own VCM, 110 kohm, is left on its decoupling capacitor).
VREFS vref_src 0 {vref}
RREF vref_src vref 10
CREF vref 0 10p
XBIAS vdd 0 vref ref ib1 ib2 ib3 ibt ibt2b ibcb vcmb bias
.nodeset v(ref)={vref/2} v(ib1)={vdd-1.3}
XL6 ibcb ibcb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 ibt2b ibt2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

VS src 0 0
RSP src mp 10
RSN src mn 10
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
XOTA vdd 0 sp1 sn1 o1p o1n vcm ibt ota1
XDAC vdd 0 0 0 sn1 sp1 ib1 ref dac1
XR2P o1n vcm 0 sky130_fd_pr__res_high_po w=0.35 l={r2_l}
XR2N o1p vcm 0 sky130_fd_pr__res_high_po w=0.35 l={r2_l}
CWSP sp1 0 20f
CWSN sn1 0 20f
CWOP o1p 0 334f
CWON o1n 0 334f

* the hold: bench switches from each output to the rail, opened at trel over 10 ns
VF frc 0 {rail*vdd}
VCTL ctl 0 PWL(0 1 {trel} 1 {trel+10n} 0)
SP o1p frc ctl 0 swhold
SN o1n frc ctl 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
* start 1: outputs held at VDD; start 2: at VSS. The CM 5 us after release is read off the
* transient by interpolation (no meas: its printout would count as figures)
foreach rl 1 0
  alterparam rail=$rl
  reset
  tran 10n 7.5u
  let cm = (v(o1p)+v(o1n))/2 - v(vcm)
  let tm = time
  let k = 0
  while tm[k] < 7u
    let k = k + 1
  end
  let fr = (7u - tm[k-1])/(tm[k] - tm[k-1])
  let cme = cm[k-1] + fr*(cm[k] - cm[k-1])
  let err = abs(cme)*1e3
  if $rl = 1
    echo "start from VDD:"
  else
    echo "start from VSS:"
  end
  echo "cm_err_mv = $&err"
end
.endc
.end

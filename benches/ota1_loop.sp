ota1_loop: the first op-amp in its RC integrator loop, DM and CM loop gain broken at the outputs (Tian)
* What the bench stands for: ota1 as integrator 1 of the modulator. R1 (one res_high_po unit a side)
* from each summing node to the shunt source (10 ohm a side, common mode 0 V), C1 (four MIM units a
* side) from each summing node to the opposite output, DAC1 on the summing nodes (its real devices,
* here with both switches on so that each summing node carries I1/2 of DAC current and an on-switch's
* capacitance: a symmetric operating point; an integrator with a held DAC has none), R2 from each
* output to OTA2's summing node (a virtual ground at VCM), and the routed-wire estimates of
* spice/modulator.spice. Bias
* is the real block (IB1 to DAC1, IBT1 to ota1); VCM comes from a source.
*
* DM: the loop is broken between each op-amp output (o1p_a, o1n_a) and its load (o1p, o1n) by a
* voltage injection (VTP, VTN) and a current injection (ITP, ITN), run in turn, the two sides in
* antiphase (Tian's / Middlebrook's double injection, exact for a bilateral loop):
*   Tv = -v(amp side)/v(load side) with the voltage injected; Ti = -i(amp)/i(load) with the current
*   injected; T = (Tv Ti - 1)/(Tv + Ti + 2).
* CM: ota1's CMFB senses its outputs inside the cell, so a break at the pins does not cut its loop.
* The CM loop is broken at the CMFB amplifier's input instead, by superposition at the outputs:
*   Zc = v(out)/i with a CM current injected at both outputs (the whole circuit, loop closed);
*   a replica ota1 (XREP) at the same operating point has its outputs driven (CM, 1 V): once with
*   its VCM input driven alike (ia: the CMFB amplifier sees only (H - 1) v), once with VCM held
*   (ib: it sees H v, H = v(xrep.vcms)/v(out), probed). G = ia - ib is the current that the CMFB
*   path sinks per volt at its input, exactly; then with x = G H Zc
*   T  = x / (1 - x)   (1/Zc = 1/Zo + G H, T = G H Zo: the CMFB's return ratio, the external CM
*   path through C1 and the pair's common mode left closed in Zo).
* Figures (also gm_dm_db, the DM gain margin at the last -180 degree crossing, for the notes):
* pm_dm, pm_cm (180 + phase of T at its highest-frequency 0 dB crossing; none where T has
* no crossing), ugf_dm_mhz, ugf_cm_mhz, a0_db (the op-amp's differential gain at 1 Hz in this loop,
* with R2 and its own CMFB sense as loads, from a third ota1 in open loop: XA0), fint_mhz (1/(2 pi R1 C1)), ugf_over_fint,
* leg_ua (an output leg's current, measured: the current that a leg sources into an output held at
* VCM + 0.125 V while the input overdrives it, on a second ota1; the legs are alike) and leg_need_ua (1.2 x the
* integrator's peak current: C1's current at full scale, input I1/2 plus DAC I1/2 (I1 measured on
* DAC1's supply: it follows 1/R over the corners, as the legs' bias from IBT1 does), plus the Miller
* capacitors' share of it and the R2 and CMFB-sense currents at 0.25 V a side; review F3),
* iref_err_pct (the bias's Iref at the operating point against its design value VREF/2/(48 (R1 +
* Rsw)) from a one-unit replica, as in bias_loop: pm_dm and pm_cm are given only within 3 %, so
* that an operating point with the bias off its current, as ngspice's fallback to a transient op
* can leave it, gives no figure).
.include ../spice/params.spice
.include ../spice/bias.spice
.include ../spice/ota1.spice
.include ../spice/dac1.spice

* ota1's Miller capacitor a side (spice/ota1.spice, XCC*: two 38 um x 38 um MIM units) and CMFB sense
* resistor (XRS*): for leg_need_ua only
.param cc_ota1=5.8p rs_ota1=373k

.param vdm=0 idm=0 icmi=0 vro=0 vcmac=0 a0ac=0
VDD vdd 0 {vdd}
VCMS vcm 0 {0.75*vref}
* Bias as transistors (spice/bias.spice): its gate line IB1 drives DAC1's units, and its sink IBT1
* feeds ota1's reference, so Iref follows 1/R over the corners as in the modulator; VREF from 10 ohm
* with 10 pF. Its other sinks load into small PMOS diodes, as their consumers would. VCM from a
* source (the bias's own VCM, 110 kohm, is left on its decoupling capacitor).
VREFS vref_src 0 {vref}
RREF vref_src vref 10
CREF vref 0 10p
XBIAS vdd 0 vref refb ib1 ib2 ib3 ibt1 ibt2b ibcb vcmb bias
.nodeset v(refb)={vref/2} v(ib1)={vdd-1.3}
* the reference leg's current (in dac1) through its own ammeter
VREFM refd refb 0
XL6 ibcb ibcb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ammeter on ota1's reference current (VIBT), which F sources copy to the replica op-amps below
VIBT ibt ibt1 0
XL2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 ibt2b ibt2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* design value of Iref: one R1 unit and one SWN copy (gate at VDD) at VREF/96 (as in bias_loop)
VRQ rq 0 {vref/96}
XRQ rq rq1 0 sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XMQ rq1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32

* shunt source, 10 ohm a side, common mode 0 V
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
XOTA vdd 0 sp1 sn1 o1p_a o1n_a vcm ibt ota1
* DAC1 with both switches on (D = DB = 0): I1/2 and an on-switch on each summing node
* DAC1's supply through an ammeter: its VDD carries I1 and the reference leg's Iref (leg_need_ua)
VIDAC vdd vddac 0
XDAC vddac 0 0 0 sn1 sp1 ib1 refd dac1
* R2 into OTA2's summing nodes, a virtual ground at VCM
XR2P o1n vcm 0 sky130_fd_pr__res_high_po w=0.35 l={r2_l}
XR2N o1p vcm 0 sky130_fd_pr__res_high_po w=0.35 l={r2_l}
* wire estimates (spice/modulator.spice)
CWSP sp1 0 20f
CWSN sn1 0 20f
CWOP o1p 0 334f
CWON o1n 0 334f

* loop break: v(load) - v(amp) = injected voltage; injected current into the amp side
VTP o1p o1p_a dc 0 ac {vdm}
VTN o1n o1n_a dc 0 ac {-vdm}
ITP 0 o1p_a dc 0 ac {idm+icmi}
ITN 0 o1n_a dc 0 ac {-idm+icmi}

* replica for the CMFB transadmittance: inputs and outputs held at the main loop's operating point
* (copied by VCVS: bench equipment), VCM input driven
XREP vdd 0 rp rn rop ron vcmr ibtr ota1
FBTR ibtr 0 VIBT 1
ERP rp 0 sp1 0 1
ERN rn 0 sn1 0 1
EROP rop1 0 o1p_a 0 1
ERON ron1 0 o1n_a 0 1
VROP rop rop1 dc 0 ac {vro}
VRON ron ron1 dc 0 ac {vro}
VCMR vcmr 0 dc {0.75*vref} ac {vcmac}

* open-loop ota1 for A0: inputs at the summing nodes' operating point plus a DM signal, R2 loads
XA0 vdd 0 ap an aop aon vcm ibta ota1
FBTA ibta 0 VIBT 1
EAP ap1 0 sp1 0 1
VAP ap ap1 dc 0 ac {a0ac/2}
EAN an1 0 sn1 0 1
VAN an an1 dc 0 ac {-a0ac/2}
XR2AP aop vcm 0 sky130_fd_pr__res_high_po w=0.35 l={r2_l}
XR2AN aon vcm 0 sky130_fd_pr__res_high_po w=0.35 l={r2_l}

* second ota1 for the leg current: input overdriven by 60 mV, OUTP held at VCM + 0.125 V; the OUTP
* side's NMOS is then off and its PMOS leg's whole current flows into VLOP (OUTN is left to fall)
XLEG vdd 0 lp ln lop lon vcm ibt2 ota1
FBT2 ibt2 0 VIBT 1
VLP lp 0 0.043
VLN ln 0 -0.017
VLOP lop 0 {0.75*vref+0.125}

* the loop's parameters as node voltages, for the .control arithmetic
VPR1 p_r1 0 {r1}
VPC1 p_c1 0 {c1}
VPR2 p_r2 0 {r2}
VPCC p_cc 0 {cc_ota1}
VPRS p_rs 0 {rs_ota1}

.control
set num_threads=1
op
* operating point: outputs at VCM, summing nodes at the pin CM + (I1/2)(R1 + 10 ohm)
let vout_cm = (v(o1p_a)+v(o1n_a))/2
let vsum_cm = (v(sp1)+v(sn1))/2
echo "op: output CM $&vout_cm V, summing-node CM $&vsum_cm V"
let leg = i(VLOP)*1e6
set legs = "$&leg"
let fint = 1/(2*pi*v(p_r1)*v(p_c1))/1e6
set fints = "$&fint"
* I1 as the bias gives it at this corner (it follows 1/R, as the legs' bias does), the rest nominal
let i1_op = i(VIDAC) - i(VREFM)
let ineed = 1.2*(i1_op*(1 + v(p_cc)/v(p_c1)) + 0.25/v(p_r2) + 0.25/v(p_rs))*1e6
set ineeds = "$&ineed"
* the bias at its design current, or no phase-margin figure
let iref_err_pct = (i(VREFM) + i(VRQ))/(-i(VRQ))*100
echo "iref_err_pct = $&iref_err_pct"
set opok = 0
if abs(iref_err_pct) lt 3
  set opok = 1
else
  echo "ota1_loop: the bias is off its design current at the operating point: no pm_dm, pm_cm"
end

* ---- DM: voltage injection, then current injection (Tian) ----
alterparam vdm=1
reset
ac dec 40 1 1g
let vamp1 = v(o1p_a)
let vload1 = v(o1p)
alterparam vdm=0
alterparam idm=1
reset
ac dec 40 1 1g
let iv2 = i(VTP)
let tv = -ac1.vamp1/ac1.vload1
let ti = -(1 + iv2)/iv2
let tdm = (tv*ti - 1)/(tv + ti + 2)
let f = frequency
let n = length(f)
let mag = db(tdm)
let phs = cph(tdm)*180/pi
* highest-frequency downward 0 dB crossing, by scan; none -> no figure
let k = 0
let last = -1
while k < n - 1
  if (mag[k] > 0) & (mag[k+1] <= 0)
    let last = k
  end
  let k = k + 1
end
if last >= 0
  let fr = (0 - mag[last])/(mag[last+1] - mag[last])
  let fc = real(exp(ln(f[last]) + fr*(ln(f[last+1]) - ln(f[last]))))/1e6
  let pm = real(180 + phs[last] + fr*(phs[last+1] - phs[last]))
  if $opok eq 1
    echo "pm_dm = $&pm"
  end
  echo "ugf_dm_mhz = $&fc"
  let fci = fc/$fints
  echo "ugf_over_fint = $&fci"
else
  echo "no 0 dB crossing in the DM loop gain: no pm_dm figure"
end
* gain margin at the last -180 degree crossing
let k = 0
let lg = -1
while k < n - 1
  if (phs[k] > -180) & (phs[k+1] <= -180)
    let lg = k
  end
  let k = k + 1
end
if lg >= 0
  let gmd = real(-mag[lg])
  echo "gm_dm_db = $&gmd"
end

* ---- CM: current injection at both outputs (Zc); the replica driven twice (G, H) ----
alterparam idm=0
alterparam icmi=1
reset
ac dec 40 1 1g
let zc = v(o1p_a)
alterparam icmi=0
alterparam vro=1
alterparam vcmac=1
reset
ac dec 40 1 1g
let ia = i(VROP)
alterparam vcmac=0
reset
ac dec 40 1 1g
let ib = i(VROP)
let hb = v(xrep.vcms)/v(rop)
let gcm = ac4.ia - ib
let ghz = gcm*hb*ac3.zc
let tcm = ghz/(1 - ghz)
let f = frequency
let n = length(f)
let mag = db(tcm)
let phs = cph(tcm)*180/pi
let k = 0
let last = -1
while k < n - 1
  if (mag[k] > 0) & (mag[k+1] <= 0)
    let last = k
  end
  let k = k + 1
end
if last >= 0
  let fr = (0 - mag[last])/(mag[last+1] - mag[last])
  let fc = real(exp(ln(f[last]) + fr*(ln(f[last+1]) - ln(f[last]))))/1e6
  let pm = real(180 + phs[last] + fr*(phs[last+1] - phs[last]))
  if $opok eq 1
    echo "pm_cm = $&pm"
  end
  echo "ugf_cm_mhz = $&fc"
else
  echo "no 0 dB crossing in the CM loop gain: no pm_cm figure"
end

* ---- A0: the open-loop ota1 with R2 loads, 1 Hz ----
alterparam vro=0
alterparam a0ac=1
reset
ac lin 1 1 1
let a0 = real(db(v(aop)-v(aon)))
echo "a0_db = $&a0"

echo "fint_mhz = $fints"
echo "leg_need_ua = $ineeds"
echo "leg_ua = $legs"
.endc
.end

noise: input-referred noise of the first integrator, 100 Hz to 10 kHz, DAC1 held at D = 1
* An estimate from .noise: ngspice has no periodic noise analysis, so this is the noise of the
* circuit frozen at one DAC code (design review F2, architecture section 8). DAC1 is held at D = 1
* (never mid-code: that would make its and the bias's noise common-mode); an integrator with a held
* DAC has no DC feedback, so the bench finds the input V1 that nulls OTA1's differential output.
*
* What the bench stands for: the shunt (10 ohm a side, 2 pF of pin capacitance) into inmux (normal
* mode), R1 (one unit a side), C1 (four MIM units a side), ota1, dac1, and bias as transistors
* (its noise in I1 is part of the row, review F7), with VREF from 10 ohm and 10 pF. R2 runs from
* OTA1's outputs into a virtual ground at VCM (OTA2's summing node). bias's other outputs load into
* their consumers: dac2 and dac3 (held, outputs at VCM) and one 2/0.5 PMOS diode standing in for
* ota2's reference (ota2's has eight such units; IBT2's sink does not reach I1).
*
* Null: a bench servo (test equipment, not the IP): a VCVS from OTA1's differential output drives
* the differential input through a 1e9 s low-pass, so the operating point has the input at V1 and
* the output nulled, while at 100 Hz and above the servo is open (attenuation above 1e11): .noise
* sees the open-loop circuit at that point. VDIF, in series with INP's side, is the input source.
* Figures: op_dev_mv (largest distance of an OTA1 output from VCM at the operating point; no noise
* figure above 50 mV), v1_mv, vn_uvrms (input-referred, integrated over 100 Hz to 10 kHz). The run's
* folder keeps the whole per-device list (noise_list.txt); the log lists the 40 largest
* contributors ("contributor:" lines, V rms input-referred; a res_high_po appears as its body and
* its heads, a MOS as its total).
.option sparse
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
* D = 1 held (D at VDD, DB at VSS), TEST = 0, through 50 ohm
VDS ds 0 {vdd}
RD ds d 50
VDBS dbs 0 0
RDB dbs db 50
VTS ts 0 0
RTS ts test 50

* shunt: common mode 0 V; differential input = servo (DC) + VDIF (noise input)
VCMI cmi 0 0
ESRV sv0 0 o1n o1p 100
RSRV sv0 sv 1e9 noisy=0
CSRV sv 0 1
EIP ip1 cmi sv 0 0.5
VDIF ip ip1 dc 0 ac 1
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
* operating point: Newton from the loop's state (OTA1's outputs at VCM, bias's forced node at
* VREF/2); without it, on dac1's extracted netlist at ss_cold and 85 C, gmin and source stepping
* failed and the transient op left OTA1's outputs near 0 V (no noise figure)
.nodeset v(o1p)={0.75*vref} v(o1n)={0.75*vref} v(ref)={vref/2}
* wire estimates (spice/modulator.spice)
CWSP sp1 0 20f
CWSN sn1 0 20f
CWOP o1p 0 334f
CWON o1n 0 334f
CWVCM vcm 0 20f

.control
set num_threads=1
op
let dp = abs(v(o1p) - v(vcm))
let dn = abs(v(o1n) - v(vcm))
let dev = dp
if dn > dp
  let dev = dn
end
let devmv = dev*1e3
let v1mv = (v(inp) - v(inn))*1e3
echo "op_dev_mv = $&devmv"
echo "v1_mv = $&v1mv"
echo "OTA1 outputs $&v(o1p) V, $&v(o1n) V; VCM $&v(vcm) V; summing nodes $&v(sp1) V"
if devmv > 50
  echo "OTA1 output more than 50 mV from VCM at the operating point: no noise figure"
else
  noise v(o1p,o1n) VDIF dec 20 100 10k 1
  setplot noise2
  let vn = inoise_total*1e6
  echo "vn_uvrms = $&vn"
  print all > noise_list.txt
  echo "noise contributors, input-referred over 100 Hz to 10 kHz, largest first (V rms):"
  shell grep -e ^inoise_total[._] noise_list.txt | grep -v -e 1overf -e thermal -e [.]rb[dps] -e [.]id -e [.]ig -e [.]r[dsg] | sort -k3 -g -r | head -40 | sed -e s/^inoise_total[._]/contributor:/ -e s/[[:space:]][^[:alnum:]][[:space:]]/_V_rms_/
end
.endc
.end

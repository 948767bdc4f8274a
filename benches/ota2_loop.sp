ota2_loop: OTA2 in its RC loop, loop gain in DM and CM, DC gain, output legs against their peak current
* The integrator as the modulator builds it: R2 (res_high_po, l = r2_l) from a source standing in for
* OTA1's outputs at VCM to each summing node, C2 (MIM, c2_w) from each summing node to the opposite
* output, DAC2's drains on the summing nodes (IB unpowered: its capacitance only, as a held DAC2
* would put 0.5 uA on a node with no DC path), R3 (l = r3_l) from each output to the comparator's
* input with DAC3 (I3 at D = 1) and the comparator (CLK low) there, and the modulator's estimated
* wire loads. Bias is the real block: its sink IBT2 feeds copy v's op-amp through the ammeter VIBT,
* and F sources copy that current to copies i and c, so the op-amps' currents follow 1/R over the
* corners as in the modulator; dac1 is there for the bias's reference leg (its outputs at a
* summing node's level); the bias's other sinks load into small PMOS diodes; VREF from 10 ohm with
* 10 pF; VCM from a source (the bias's own VCM is left on its decoupling capacitor).
* A 10 Mohm resistor across each C2 (ideal, the bench's) gives the integrator an
* operating point: 48 times R2, so the summing nodes stay at VCM (an inductor there would tie the
* input CM to the output CM and add a latched solution with the pair starved), and its pole, near
* 22 kHz, is two decades below the crossings that count here.
* Three copies, one operating point and one AC run:
*   v: DM loop broken at the outputs, voltage injection (series source, +1 on OUTP, -1 on OUTN)
*   i: DM loop broken at the outputs, current injection (shunt source, +1 into OUTP, -1 into OUTN)
*      The return ratio is Middlebrook's T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -va/vb (op-amp side
*      over load side), Ti = -ia/ib (current out of the op-amp over current into the load).
*   c: CM loop. The CMFB senses the outputs inside the op-amp, so a break at the output pins would
*      leave the CMFB loop closed; it is broken instead at the CMFB's comparison: an AC source in
*      series with VCM (whose pin drives only the CMFB pair's other gate) is the injection, and
*      T_cm = v(cms)/(v(VCM) - v(cms)), cms being the sensed CM at the pair's gate.
* The open-loop gain A = (v(OUTP) - v(OUTN))/(v(INP) - v(INN)) of copy v, with its real load:
* a0_db at 1 Hz, gbw_mhz = |A| f at 100 kHz.
* Figures: pm_dm, pm_cm (deg, at the highest-frequency 0 dB crossing; no figure where there is
* none), fc_dm_mhz, fc_cm_mhz (that crossing), a0_db, gbw_mhz, vocm_err_mv (output CM minus VCM at
* the operating point; no PM figure when an output sits more than 50 mV from VCM), leg_ua (each
* output leg's bias, the smaller), leg_need_ua (1.2 x the peak current a leg must sink: OTA1's
* 0.125 V a side through R2 plus I2/2, times (1 + (Cc + C at the output)/C2) for the Miller and load
* capacitors that follow the same slope, plus I3 through R3, plus 0.25 V over the 1 Mohm sense
* resistor; the R2, I2 and I3 terms scaled by the bias's Iref over its nominal i1/2, as all three
* follow 1/R with the legs' own bias), iref_ua (the bias's reference leg), iota2_ua (one op-amp's
* VDD current, its IBT diode included).
.include ../spice/params.spice
.include ../spice/bias.spice
.include ../spice/dac1.spice
.include ../spice/ota2.spice
.include ../spice/dac2.spice
.include ../spice/dac3.spice
.include ../spice/comp.spice
.param vcmv={0.75*vref}
.option method=gear

VDD vdd 0 {vdd}
VSS vss 0 0
VCM vcm 0 {vcmv}
* OTA1's outputs, at VCM (AC ground)
VO1 o1 0 {vcmv}
* DAC code D = 1, comparator clock low
VDH dh 0 {vdd}
VDL dl 0 0

* ---- bias (spice/bias.spice) with dac1 for its reference leg ----
VREFS vref_src 0 {vref}
RREF vref_src vref 10
CREF vref 0 10p
XBIAS vdd 0 vref refb ib1 ib2 ib3 ibt1 ibt2 ibc vcmb bias
.nodeset v(refb)={vref/2} v(ib1)={vdd-1.3}
* the reference leg's current (in dac1) through its own ammeter; dac1 at D = 1 into 13 mV
VREFM refd refb 0
XD1 vdd 0 dh dl d1o d1o ib1 refd dac1
VD1O d1o 0 0.013
XL1 ibt1 ibt1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL6 ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IBT2 into copy v's op-amp through the ammeter VIBT; F sources copy it to copies i and c
VIBT ibtv ibt2 0

* ---- copy v: DM voltage injection at the outputs ----
XOTAV vdd vss spv snv apv anv vcm ibtv ota2
VZPV o2pv apv dc 0 ac 1
VZNV o2nv anv dc 0 ac 1 180
XR2PV o1 spv vss sky130_fd_pr__res_high_po w=0.35 l={r2_l}
XR2NV o1 snv vss sky130_fd_pr__res_high_po w=0.35 l={r2_l}
XC2PV spv o2nv sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_w}
XC2NV snv o2pv sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_w}
RFPV spv o2nv 10meg
RFNV snv o2pv 10meg
XD2V vdd vss dh dl spv snv ib2v dac2
XR3PV o2nv cpv vss sky130_fd_pr__res_high_po w=0.35 l={r3_l}
XR3NV o2pv cnv vss sky130_fd_pr__res_high_po w=0.35 l={r3_l}
IB3V ib3v 0 {i3}
XD3V vdd vss dh dl cnv cpv ib3v dac3
XCMV vdd vss cpv cnv dl qv qbv comp
CWSPV spv 0 10f
CWSNV snv 0 10f
CWOPV o2pv 0 18f
CWONV o2nv 0 18f
CWCPV cpv 0 5f
CWCNV cnv 0 5f

* ---- copy i: DM current injection at the outputs ----
FBTI ibti 0 VIBT 1
XOTAI vdd vss spi sni api ani vcm ibti ota2
VAPI api npi 0
VANI ani nni 0
IZPI 0 npi dc 0 ac 1
IZNI 0 nni dc 0 ac 1 180
VBPI npi o2pi 0
VBNI nni o2ni 0
XR2PI o1 spi vss sky130_fd_pr__res_high_po w=0.35 l={r2_l}
XR2NI o1 sni vss sky130_fd_pr__res_high_po w=0.35 l={r2_l}
XC2PI spi o2ni sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_w}
XC2NI sni o2pi sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_w}
RFPI spi o2ni 10meg
RFNI sni o2pi 10meg
XD2I vdd vss dh dl spi sni ib2i dac2
XR3PI o2ni cpi vss sky130_fd_pr__res_high_po w=0.35 l={r3_l}
XR3NI o2pi cni vss sky130_fd_pr__res_high_po w=0.35 l={r3_l}
IB3I ib3i 0 {i3}
XD3I vdd vss dh dl cni cpi ib3i dac3
XCMI vdd vss cpi cni dl qi qbi comp
CWSPI spi 0 10f
CWSNI sni 0 10f
CWOPI o2pi 0 18f
CWONI o2ni 0 18f
CWCPI cpi 0 5f
CWCNI cni 0 5f

* ---- copy c: CM loop, injection in series with VCM ----
VDDC vddc 0 {vdd}
FBTC ibtc 0 VIBT 1
VCMC vcmc 0 dc {vcmv} ac 1
XOTAC vddc vss spc snc o2pc o2nc vcmc ibtc ota2
XR2PC o1 spc vss sky130_fd_pr__res_high_po w=0.35 l={r2_l}
XR2NC o1 snc vss sky130_fd_pr__res_high_po w=0.35 l={r2_l}
XC2PC spc o2nc sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_w}
XC2NC snc o2pc sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_w}
RFPC spc o2nc 10meg
RFNC snc o2pc 10meg
XD2C vdd vss dh dl spc snc ib2c dac2
XR3PC o2nc cpc vss sky130_fd_pr__res_high_po w=0.35 l={r3_l}
XR3NC o2pc cnc vss sky130_fd_pr__res_high_po w=0.35 l={r3_l}
IB3C ib3c 0 {i3}
XD3C vdd vss dh dl cnc cpc ib3c dac3
XCMC vdd vss cpc cnc dl qc qbc comp
CWSPC spc 0 10f
CWSNC snc 0 10f
CWOPC o2pc 0 18f
CWONC o2nc 0 18f
CWCPC cpc 0 5f
CWCNC cnc 0 5f

.csparam vcmx={vcmv}
.csparam r2x={r2}
.csparam c2x={c2}
.csparam i2x={i2}
.csparam i3x={i3}
.csparam i1x={i1}

.control
set num_threads=1
op
* operating point: output CM against VCM in the loop copies, output legs, current
let vocm = (v(apv) + v(anv)) / 2
let vocm_err_mv = (vocm - vcmx) * 1e3
let vdm_mv = (v(apv) - v(anv)) * 1e3
let errmax = abs(v(apv) - vcmx)
if abs(v(anv) - vcmx) gt errmax
  let errmax = abs(v(anv) - vcmx)
end
set opok = 0
if errmax lt 0.05
  set opok = 1
end
let leg_p = @m.xotav.xm7.msky130_fd_pr__nfet_01v8[id]
let leg_n = @m.xotav.xm8.msky130_fd_pr__nfet_01v8[id]
let leg_ua = leg_p * 1e6
if leg_n lt leg_p
  let leg_ua = leg_n * 1e6
end
* the peak current a leg must sink (see the header): Cc = 0.14 pF, about 50 fF more at the output;
* R2, I2 and I3 follow 1/R as the bias's Iref does
let iref_ua = i(VREFM) * 1e6
let kr = i(VREFM) / (i1x / 2)
let icap = kr * (0.125 / r2x + i2x / 2)
let leg_need_ua = 1.2 * (icap * (1 + (0.14e-12 + 50e-15) / c2x) + kr * i3x + 0.25 / 1e6) * 1e6
let iota2_ua = -i(VDDC) * 1e6
echo "vocm_err_mv = $&vocm_err_mv"
echo "leg_ua = $&leg_ua"
echo "leg_need_ua = $&leg_need_ua"
echo "iota2_ua = $&iota2_ua"
echo "iref_ua = $&iref_ua"

ac dec 40 1 1e9
* DM return ratio (Middlebrook, from the voltage and current injections)
let tv = -(v(apv) - v(anv)) / (v(o2pv) - v(o2nv))
let ti = -(i(VAPI) - i(VANI)) / (i(VBPI) - i(VBNI))
let tdm = (tv * ti - 1) / (tv + ti + 2)
* CM return ratio at the CMFB's comparison
let tcm = v(xotac.cms) / (v(vcmc) - v(xotac.cms))
* open-loop gain, loaded as in the loop
let aol = (v(apv) - v(anv)) / (v(spv) - v(snv))
let a0_db = db(aol[0])
let gbw_mhz = abs(aol[200]) * frequency[200] / 1e6
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"

let npts = length(frequency)
let fr = real(frequency)
* the highest-frequency 0 dB crossing of each loop gain, interpolated in log f
let pmv = vector(2) * 0
let fcv = vector(2) * 0
let okv = vector(2) * 0
let m = 0
while m lt 2
  if m eq 0
    let tt = tdm
  else
    let tt = tcm
  end
  let mg = abs(tt)
  let ph = cph(tt) * 180 / pi
  let k = npts - 2
  while k ge 0
    if okv[m] eq 0
      if mg[k] ge 1
        if mg[k+1] lt 1
          let okv[m] = 1
          let u = ln(mg[k]) / (ln(mg[k]) - ln(mg[k+1]))
          let fcv[m] = exp(ln(fr[k]) + u * (ln(fr[k+1]) - ln(fr[k]))) / 1e6
          let pmv[m] = 180 + ph[k] + u * (ph[k+1] - ph[k])
        end
      end
    end
    let k = k - 1
  end
  let m = m + 1
end
let pm_dm = real(pmv[0])
let fc_dm_mhz = real(fcv[0])
let pm_cm = real(pmv[1])
let fc_cm_mhz = real(fcv[1])
if $opok eq 1
  if okv[0] eq 1
    echo "pm_dm = $&pm_dm"
    echo "fc_dm_mhz = $&fc_dm_mhz"
  end
  if okv[1] eq 1
    echo "pm_cm = $&pm_cm"
    echo "fc_cm_mhz = $&fc_cm_mhz"
  end
end
.endc
.end

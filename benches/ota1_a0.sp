ota1_a0: the first op-amp alone, open loop: differential DC gain at 10 Hz
* What the bench stands for: ota1 as integrator 1 sees it, without the loop. Its reference current
* (5 uA, the bias block's Iref) is sunk out of IBT by a bench current source, as the bias's
* sink would; VCM is a 0.9 V source. Loads as in the integrator: R2 from each output to OTA2's
* summing node (a virtual ground at VCM), C1 (four MIM units a side) from each output to the
* opposite input, and the wire estimates of spice/modulator.spice.
* The inputs sit at the summing nodes' common mode (pin CM 0 V + 13 mV). The operating point is held
* by bench equipment: a VCVS reads (OUTP - OUTN) and feeds it back onto INN through a 1 GH inductor
* into 1 ohm, a loop closed at DC and open above about 0.2 nHz; the AC source drives the inputs
* differentially at 10 Hz. Figures: a0_db = 20 log10 |v(OUTP, OUTN) / v(INP, INN)|; vout_cm_mv, the
* outputs' common mode against VCM at the operating point (the CMFB holding it: the op-amp is in its
* linear range).
.include ../spice/params.spice
.include ../spice/ota1.spice

.param iref=5u vsum=0.013
VDD vdd 0 {vdd}
VCMS vcm 0 {0.75*vref}
* the reference sink: 5 uA out of IBT
IREF ibt 0 {iref}

* inputs: INP at the summing-node CM plus half the AC signal; INN at the same CM, minus half the
* signal, plus the DC feedback (bench VCVS through the inductor)
VINP inp 0 dc {vsum} ac 0.5
EFB fb 0 outp outn 1
LFB fb fbl 1e9
RFB fbl 0 1
EINN innf 0 fbl 0 1
VINN inn innf dc {vsum} ac -0.5

XOTA vdd 0 inp inn outp outn vcm ibt ota1

* loads: R2 into a virtual ground at VCM, C1 to the opposite input, wire estimates
XR2P outn vcm 0 sky130_fd_pr__res_high_po w=0.35 l={r2_l}
XR2N outp vcm 0 sky130_fd_pr__res_high_po w=0.35 l={r2_l}
XC1P1 inp outn sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
XC1P2 inp outn sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
XC1P3 inp outn sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
XC1P4 inp outn sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
XC1N1 inn outp sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
XC1N2 inn outp sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
XC1N3 inn outp sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
XC1N4 inn outp sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
CWOP outp 0 40f
CWON outn 0 40f

.control
set num_threads=1
op
let vcm = ((v(outp) + v(outn))/2 - v(vcm))*1e3
echo "vout_cm_mv = $&vcm"
ac lin 1 10 10
let a0 = real(db((v(outp) - v(outn))/(v(inp) - v(inn))))
echo "a0_db = $&a0"
.endc
.end

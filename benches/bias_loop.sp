* bias_loop: phase margin of the bias V-to-I loop, reference-leg Vsd margin, Iref
* The loop (x -> OTA -> vg -> reference leg -> x) is broken at its two high-impedance nodes in
* two identical copies that share one operating point: in copy A a 1 F capacitor from an AC
* source forces x and gives the OTA's gain to vg with vg's real load; in copy B it forces vg and
* gives the reference leg's gain into x with x's real load (Rbias + Rrep, the OTA's input). Each
* capacitor is open at DC, so both copies sit at the closed-loop operating point.
* Loop gain T = -(vg/x)_A * (x/vg)_B; pm = 180 + phase(T) at the highest 0 dB crossing of T.
* Consumer stand-ins: IB1 the dac1 unit as a diode (pfet 32/16 under a 16/0.5 cascode with its
* gate at VSS, body at its source, the source gate at the cascode drain), the others 4/4 diodes.
.include ../spice/params.spice
.include ../spice/bias.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vref=1.2
.option reltol=1e-4

VDD vdd 0 {vdd}
VREF vref 0 {vref}

.subckt loads VDD ib1 ib2 ib3 ibt1 ibt2
XL1 c1 ib1 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=16 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XL1C ib1 0 c1 c1 sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XL2 ib2 ib2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 ib3 ib3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 ibt1 ibt1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 ibt2 ibt2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends loads

* copy A: x forced
XA vdd 0 vref a1 a2 a3 a4 a5 avcm bias
XLA vdd a1 a2 a3 a4 a5 loads
VINA ina 0 dc 0 ac 1
CINA ina xa.x 1
* copy B: vg forced
XB vdd 0 vref b1 b2 b3 b4 b5 bvcm bias
XLB vdd b1 b2 b3 b4 b5 loads
VINB inb 0 dc 0 ac 1
CINB inb xb.vg 1

.control
set num_threads=1
op
let iref_ua = @m.xa.xmpr.msky130_fd_pr__pfet_01v8[id]*1e6
let vsd = v(vdd) - v(xa.nr)
let vdsat = @m.xa.xmpr.msky130_fd_pr__pfet_01v8[vdsat]
let vsd_margin_mv = (vsd - vdsat)*1000
print iref_ua vsd_margin_mv
ac dec 40 1 1e9
let t = -(v(xa.vg)/v(xa.x))*(v(xb.x)/v(xb.vg))
let tdb = db(t)
let tph = cph(t)*180/pi
let tpm = 180 + tph
meas ac ugf_hz when tdb=0 fall=last
meas ac pm find tpm at=ugf_hz
.endc
.end

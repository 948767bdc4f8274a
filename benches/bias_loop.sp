* bias_loop: phase margin of the bias V-to-I loop, reference-leg Vsd margin, Iref, dac1's ratio
* The loop (x -> OTA -> vg -> reference leg -> x) is broken at its two high-impedance nodes in
* two identical copies that share one operating point: in copy A a 1 F capacitor from an AC
* source forces x and gives the OTA's gain to vg (the port IB1, the gate line) with its real load;
* in copy B it forces vg and gives the reference leg's gain into x with x's real load (Rbias +
* Rrep, the OTA's input). Each capacitor is open at DC, so both copies sit at the closed-loop
* operating point.
* Loop gain T = -(vg/x)_A * (x/vg)_B; pm = 180 + phase(T) at the highest 0 dB crossing of T.
* Loads: IB1 (the gate line) drives the real dac1, held at D = 1 (D at VDD, DB at 0 through 50 ohm),
* its outputs at summing-node levels (OUTP 0 V, OUTN 50 mV); the other outputs into 4/4 PMOS diodes.
* Figures: iref_ua (the reference unit's current), vsd_margin_mv (its Vsd over its Vdsat),
* dac1_ratio (dac1's current into OUTP over Iref), ugf_hz, pm.
.include ../spice/params.spice
.include ../spice/bias.spice
.include ../spice/dac1.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vref=1.2
.option reltol=1e-4

VDD vdd 0 {vdd}
VREF vref 0 {vref}

.subckt loads VDD ib1 ib2 ib3 ibt1 ibt2
* dac1 at D = 1; D, DB through 50 ohm, outputs held at summing-node levels (VOP is the ammeter)
VDS ds 0 {vdd}
RD ds d 50
RDB 0 db 50
VOP op 0 0
VON on 0 0.05
XD1 VDD 0 d db op on ib1 dac1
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
CINB inb b1 1

.control
set num_threads=1
op
let iref_ua = @m.xa.xmpr.msky130_fd_pr__pfet_01v8[id]*1e6
let vsd = v(vdd) - v(xa.nr)
let vdsat = @m.xa.xmpr.msky130_fd_pr__pfet_01v8[vdsat]
let vsd_margin_mv = (vsd - vdsat)*1000
let dac1_ratio = i(v.xla.vop)*1e6/iref_ua
print iref_ua vsd_margin_mv dac1_ratio
ac dec 40 1 1e9
let t = -(v(a1)/v(xa.x))*(v(xb.x)/v(b1))
let tdb = db(t)
let tph = cph(t)*180/pi
let tpm = 180 + tph
meas ac ugf_hz when tdb=0 fall=last
meas ac pm find tpm at=ugf_hz
.endc
.end

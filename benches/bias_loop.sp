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
* Figures: iref_ua (the reference unit's current, at dac1's REF port), vsd_margin_mv (its Vsd over
* its Vdsat; dac1 may be its extracted netlist, whose devices are renumbered, so Vdsat is read from a
* copy of the unit here whose gate and drain follow copy A's IB1 and nr through ideal buffers),
* dac1_ratio (dac1's current into OUTP over Iref), iref_err_pct (iref_ua against the design value
* VREF/2/(48 (R1 + Rsw)) of a one-unit replica here), ugf_hz, pm.
* Operating point: ngspice finds the loop's DC op with difficulty (at ff_hot_lowv Newton and gmin
* stepping fail even with the two capacitors removed), and its last resort, the transient op,
* keeps the two 1 F capacitors: starting uncharged they held copy A's x near 0 V and copy B's IB1
* near 0.25 V, a false state (iref_ua 18.9, no 0 dB crossing) that is no DC solution of the
* circuit (KCL at x fails by 18.9 uA, carried by the 1 F capacitor; 18.9 uA in Rbias + Rrep would
* put x above VDD). So: a .nodeset of x at VREF/2 (its value in the loop's state), with which
* gmin stepping (source stepping at ff_hot_lowv) converges, no transient op, at all seven
* corners; a first op with the capacitors at 1 fF (where
* even the transient op is harmless), whose x and IB1 become the AC sources' DC values so that the
* 1 F capacitors sit at 0 V in the loop's state; and a check on the second op (the AC analysis's
* own): pm is given only if Iref is within 3 % of the replica's, the copies agree, x is at vmid and
* IB1 is where the first op put it. A forced transient op (optran) still lands on the false state
* at ff_hot_lowv, and the check then refuses it.
.include ../spice/params.spice
.include ../spice/bias.spice
.include ../spice/dac1.spice
.param vdd=1.8 vref=1.2
.option reltol=1e-4

VDD vdd 0 {vdd}
VREF vref 0 {vref}

.subckt loads VDD ib1 ib2 ib3 ibt1 ibt2 ibc ref
* dac1 at D = 1; D, DB through 50 ohm, outputs held at summing-node levels (VOP is the ammeter)
VDS ds 0 {vdd}
RD ds d 50
RDB 0 db 50
VOP op 0 0
VON on 0 0.05
* the reference leg's current out of dac1's REF (VREFM is the ammeter)
VREFM refd ref 0
XD1 VDD 0 d db op on ib1 refd dac1
XL2 ib2 ib2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 ib3 ib3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 ibt1 ibt1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 ibt2 ibt2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL6 ibc ibc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends loads

* copy A: x forced (VINA's dc value is set in the control block to the op's x)
XA vdd 0 vref ar a1 a2 a3 a4 a5 a6 avcm bias
XLA vdd a1 a2 a3 a4 a5 a6 ar loads
VINA ina 0 dc 0 ac 1
CINA ina ar 1
* copy B: vg forced (VINB's dc value is set in the control block to the op's IB1)
XB vdd 0 vref br b1 b2 b3 b4 b5 b6 bvcm bias
XLB vdd b1 b2 b3 b4 b5 b6 br loads
VINB inb 0 dc 0 ac 1
CINB inb b1 1
.nodeset v(ar)={vref/2} v(br)={vref/2}

* Vdsat of the reference unit: a copy (40/20 nf=2, as in dac1's schematic) at copy A's gate line
* and nr, both through ideal buffers, so that it loads neither
EQG qg 0 a1 0 1
EQD qd 0 xla.xd1.nr 0 1
XMQR qd qg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* design value of Iref: one R1 unit and one SWN copy (gate at VDD, at the ground end, as in
* Rrep) at 1/48 of VREF/2, so Iref_design = VREF/2/(48 (R1 + Rsw)) at this corner
VRQ rq 0 {vref/96}
XRQ rq rq1 0 sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XMQ rq1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32

.control
set num_threads=1
* step 1: the loop's state with the break capacitors negligible
alter cina = 1e-15
alter cinb = 1e-15
op
let vx0 = v(ar)
let vg0 = v(b1)
* step 2: the 1 F capacitors at 0 V in that state; this op is the AC analysis's own
alter cina = 1
alter cinb = 1
alter vina dc = $&vx0
alter vinb dc = $&vg0
op
let iref_ua = i(v.xla.vrefm)*1e6
let irefb_ua = i(v.xlb.vrefm)*1e6
let idesign_ua = -i(vrq)*1e6
let iref_err_pct = (iref_ua - idesign_ua)/idesign_ua*100
let vsd = v(vdd) - v(xla.xd1.nr)
let vdsat = @m.xmqr.msky130_fd_pr__pfet_01v8[vdsat]
let vsd_margin_mv = (vsd - vdsat)*1000
let dac1_ratio = i(v.xla.vop)*1e6/(iref_ua + 1e-9)
print iref_ua vsd_margin_mv dac1_ratio iref_err_pct
* the loop's state: Iref at its design value, both copies at it, IB1 where step 1 found it
let okop = abs(iref_err_pct) lt 3
let okop = okop and (abs(irefb_ua - iref_ua) lt 0.01*iref_ua)
let okop = okop and (abs(v(a1) - v(b1)) lt 5e-3) and (abs(v(b1) - op1.vg0) lt 5e-3)
let okop = okop and (abs(v(ar) - v(xa.vmid)) lt 5e-3)
if okop
  ac dec 40 1 1e9
  let t = -(v(a1)/v(ar))*(v(br)/v(b1))
  let tdb = db(t)
  let tph = cph(t)*180/pi
  let tpm = 180 + tph
  meas ac ugf_hz when tdb=0 fall=last
  meas ac pm find tpm at=ugf_hz
else
  echo "bias_loop: the op is not the loop's state (iref_ua against the design value, copies, x against vmid): no pm"
end
.endc
.end

m_comp: the loop model's comparator: offset and hysteresis from a slow ramp up and down
* For the real-number model (model/loop.sv), run by python/meret/model_bench.py at the corner of the
* run, through the header and the cells' netlist that signoff gives (the driver adds those lines).
*
* What the bench stands for: the comparator with its inputs through R3 (res_high_po, l = r3_l) a
* side from ramp sources at its common mode in the loop (VCM + I3 R3 / 2), CLK from 50 ohm with 2 ns
* edges, Q and QB loaded by retime's inputs (3 fF). The differential input ramps from -5 mV to +5 mV
* over 100 clocks (0.1 mV a clock) and back; Q starts at 0. v_up is the input at the edge that first
* decides 1 on the way up, v_dn the one that first decides 0 on the way down. Figures (V): vos_cmp =
* -(v_up + v_dn)/2, the input offset as the model adds it to y, and hys = v_up - v_dn less one step
* (each reading is late by up to a step, the two in opposite senses), at least 0; hys_meas as read
* (below 0 where the comparator changes its decision early both ways: at tt, 85 C its decisions
* within about 3 mV of the threshold came in runs of 8 or 9 clocks on this ramp).
.include ../../spice/params.spice
.param vicm={0.75*vref + 0.0425} vspan=10m nclk=100 tck0={tclk/2}
.option method=gear

VDD vdd 0 {vdd}
VCK cks 0 pulse(0 {vdd} {tck0} 2n 2n {tclk/2-2n} {tclk})
RCK cks clk 50
VIP sp 0 pwl(0 {vicm - vspan/4} {nclk*tclk} {vicm + vspan/4} {2*nclk*tclk} {vicm - vspan/4})
VIN sn 0 pwl(0 {vicm + vspan/4} {nclk*tclk} {vicm - vspan/4} {2*nclk*tclk} {vicm + vspan/4})
XRP sp inp 0 sky130_fd_pr__res_high_po w=0.35 l={r3_l}
XRN sn inn 0 sky130_fd_pr__res_high_po w=0.35 l={r3_l}
XDUT vdd 0 inp inn clk q qb comp
CQ q 0 3f
CQB qb 0 3f
.ic v(q)=0 v(qb)={vdd}

.csparam vsup={vdd}
.csparam tck={tclk}
.csparam t0={tck0}
.csparam span={vspan}
.csparam ncl={nclk}
.control
set num_threads=1
save v(q)
let tstop = (2*ncl + 1)*tck
tran 0.2n $&tstop
let vh = vsup/2
let tr = ncl*tck
meas tran tqr when v(q)=$&vh rise=1
meas tran tqf when v(q)=$&vh fall=1 from=$&tr
* the deciding edges: the last CLK rising edge (at t0 + k tck) before Q moved
let ku = floor((tqr - t0)/tck)
let kd = floor((tqf - t0)/tck)
let tu = t0 + ku*tck
let td = t0 + kd*tck
let v_up = -span/2 + span*tu/tr
let v_dn = span/2 - span*(td - tr)/tr
let vos_cmp = -(v_up + v_dn)/2
let hys_meas = v_up - v_dn - span/ncl
let hys = hys_meas
if hys < 0
  let hys = 0
end
echo "v_up = $&v_up"
echo "v_dn = $&v_dn"
echo "vos_cmp = $&vos_cmp"
echo "hys_meas = $&hys_meas"
echo "hys = $&hys"
.endc
.end

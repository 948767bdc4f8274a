* comp_offset: the comparator's input offset, from a slow ramp of its differential input
* What the bench stands for: the comparator with its inputs through 400 kohm a side (res_high_po, as
* R3), at a common mode of 0.95 V (OTA2's output CM plus I3 R3 / 2), CLK from 50 ohm with 2 ns edges,
* Q and QB loaded by retime's inputs (3 fF). The differential input ramps from -80 mV to +80 mV over
* 160 clocks (1 mV a clock); Q starts at 0. vos_mv is the input at the clock edge that first
* decides Q = 1 (the row runs 30 mismatch samples); a comparator whose Q never rises gives no figure,
* and one that decides 1 at the first edge reads -80 mV, outside the row.
.include ../spice/params.spice
.include ../spice/comp.spice
.param vicm=0.95 vspan=160m nclk=160
.option method=gear

VDD vdd 0 {vdd}
VSS vss 0 0
VCK cks 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
RCK cks clk 50
* the ramp: -vspan/2 at t = 0 to +vspan/2 at nclk clocks
VIP sp 0 pwl(0 {vicm - vspan/4} {nclk*tclk} {vicm + vspan/4})
VIN sn 0 pwl(0 {vicm + vspan/4} {nclk*tclk} {vicm - vspan/4})
XRP sp inp vss sky130_fd_pr__res_high_po w=0.35 l=431
XRN sn inn vss sky130_fd_pr__res_high_po w=0.35 l=431
XDUT vdd vss inp inn clk q qb comp
CQ q 0 3f
CQB qb 0 3f
.ic v(q)=0 v(qb)={vdd}

.csparam vsup={vdd}
.csparam tck={tclk}
.csparam span={vspan}
.csparam ncl={nclk}
.control
set num_threads=1
let tstop = (ncl + 1)*tck
tran 0.2n $&tstop
let vh = vsup/2
meas tran tq when v(q)=$&vh rise=1
* the deciding edge: the last CLK rising edge (at tck/2 + k tck) before Q rose
let k = floor((tq - tck/2)/tck)
let tedge = tck/2 + k*tck
let vos_mv = (-span/2 + span*tedge/(ncl*tck))*1000
print vos_mv
.endc
.end

blk_comp: comparator decision, delay after CLK rising and supply current, inputs +-1 mV through 400 kohm
* The input alternates +1 mV / -1 mV differential from one clock to the next (changed 20 ns after CLK
* falls), at a common mode of 0.95 V, through 400 kohm a side (res_high_po, as R3 is): each cycle must
* give the other decision, so a decision that the last one or its kickback left behind shows.
* Figures: q_pos (Q in a +1 mV cycle, 1 = right), q_neg (Q in a -1 mV cycle, 0 = right),
* td_ns (the slowest of six delays, CLK rising at VDD/2 to Q or QB at VDD/2), idd_ua (average VDD
* current over six clocks), kick_cm_mv and kick_dm_mv (the largest common-mode and differential
* disturbance that the latch puts on its 400 kohm inputs), vid_edge_mv (the input 1 ns before the
* rising edge of cycle 7, a +1 mV cycle: what is left of the last kick when the latch decides).
.include ../spice/params.spice
.include ../spice/comp.spice
.param vicm=0.95 vid=1m
.option method=gear

VDD vdd 0 {vdd}
VSS vss 0 0

* clock: 0/VDD, 2 ns edges, through 50 ohm; first rising edge at T/2
VCK cks 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
RCK cks clk 50

* input: +vid/2 and -vid/2 around vicm, swapped every clock, 2 ns edges, through 400 kohm
VIP sp 0 pulse({vicm+vid/2} {vicm-vid/2} {tclk+20n} 2n 2n {tclk-2n} {2*tclk})
VIN sn 0 pulse({vicm-vid/2} {vicm+vid/2} {tclk+20n} 2n 2n {tclk-2n} {2*tclk})
* 400 kohm: 1231 squares of the 325 ohm/sq poly, w=0.35
XRP sp inp vss sky130_fd_pr__res_high_po w=0.35 l=431
XRN sn inn vss sky130_fd_pr__res_high_po w=0.35 l=431

XDUT vdd vss inp inn clk q qb comp
* load: the retime flip-flop's input, about 3 fF a side
CQ q 0 3f
CQB qb 0 3f

* the SR latch starts in the state that the first (+1 mV) decision leaves, so no delay reads a
* start from the metastable point
.ic v(q)={vdd} v(qb)=0

.csparam vsup={vdd}
.csparam tck={tclk}
.csparam vcmx={vicm}

.control
set num_threads=1
let tstop = 8.5*tck
tran 0.1n $&tstop
let vh = vsup/2
* decisions: Q 5 ns before CLK falls, in cycles 3 and 7 (+1 mV) and 4 and 8 (-1 mV)
let tq = tck/2 + tck/2 - 5n
let tq3 = tq + 2*tck
let tq4 = tq + 3*tck
let tq7 = tq + 6*tck
let tq8 = tq + 7*tck
meas tran qp3 find v(q) at=$&tq3
meas tran qn4 find v(q) at=$&tq4
meas tran qp7 find v(q) at=$&tq7
meas tran qn8 find v(q) at=$&tq8
let q_pos = (qp3 gt vh) * (qp7 gt vh)
let q_neg = ((qn4 gt vh) + (qn8 gt vh)) gt 0
* delays in cycles 3 to 8, CLK rising to the output that falls (QB in odd cycles, Q in even ones);
* crossings count from t = 0, and Q starts high (.ic)
meas tran d3 trig v(clk) val=$&vh rise=3 targ v(qb) val=$&vh fall=1
meas tran d4 trig v(clk) val=$&vh rise=4 targ v(q) val=$&vh fall=2
meas tran d5 trig v(clk) val=$&vh rise=5 targ v(qb) val=$&vh fall=2
meas tran d6 trig v(clk) val=$&vh rise=6 targ v(q) val=$&vh fall=3
meas tran d7 trig v(clk) val=$&vh rise=7 targ v(qb) val=$&vh fall=3
meas tran d8 trig v(clk) val=$&vh rise=8 targ v(q) val=$&vh fall=4
let dmax = d3
if d4 gt dmax
  let dmax = d4
end
if d5 gt dmax
  let dmax = d5
end
if d6 gt dmax
  let dmax = d6
end
if d7 gt dmax
  let dmax = d7
end
if d8 gt dmax
  let dmax = d8
end
let td_ns = dmax * 1e9
* kickback on the 400 kohm inputs, cycles 3 to 8: the largest common-mode excursion from vicm, the
* largest differential error against the sources, and the differential 1 ns before each rising edge
let ta = tck/2 + 2*tck
let tb = tck/2 + 8*tck
let vcmk = (v(inp) + v(inn)) / 2 - vcmx
let vdmk = (v(inp) - v(inn)) - (v(sp) - v(sn))
meas tran cmmax max vcmk from=$&ta to=$&tb
meas tran cmmin min vcmk from=$&ta to=$&tb
meas tran dmmax max vdmk from=$&ta to=$&tb
meas tran dmmin min vdmk from=$&ta to=$&tb
let kick_cm_mv = 1e3 * cmmax
if -cmmin gt cmmax
  let kick_cm_mv = -1e3 * cmmin
end
let kick_dm_mv = 1e3 * dmmax
if -dmmin gt dmmax
  let kick_dm_mv = -1e3 * dmmin
end
let te = tck/2 + 6*tck - 1n
let vdi = v(inp) - v(inn)
meas tran vde find vdi at=$&te
let vid_edge_mv = 1e3 * vde

let tb = tck/2 + 8*tck
meas tran iavg avg i(VDD) from=$&ta to=$&tb
let idd_ua = -iavg * 1e6
echo "q_pos = $&q_pos"
echo "q_neg = $&q_neg"
echo "td_ns = $&td_ns"
echo "idd_ua = $&idd_ua"
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_dm_mv = $&kick_dm_mv"
echo "vid_edge_mv = $&vid_edge_mv"
.endc
.end

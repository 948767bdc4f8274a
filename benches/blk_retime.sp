blk_retime: retime flip-flop and DAC drivers, fed by the comparator, delays after CLK falling, crossing levels, current
* Q and QB come from the comparator itself (the most comp-like source), whose input carries the bits
* 1 0 1 1 0 0 1 0 1 1 at +-50 mV differential (fast decisions: the tightest case for a flip-flop
* that would let the next decision through). D, DB are loaded with 45 fF each (30 fF of wire, as the
* modulator estimates, and the gates of the three DACs' switches), BS with 20 fF.
* Figures: errors (bits of D, read just before the next CLK falling edge, that differ from the
* comparator's decision of the cycle before: 0 = right, and also 0 only if no decision runs through
* early), x_max_v (the highest level at which D and DB cross, over the 7 changes; below VDD/2 means
* they cross low), both_high_v (the highest min(D, DB) over the run: near 0 means never both high),
* td_ns (the slowest CLK-falling to D or DB rising, at VDD/2), ovl_rise_ns and ovl_fall_ns (how
* long both are below VDD/2 at a D rise and at a D fall), idd_ua (retime's average VDD current).
.include ../spice/params.spice
.include ../spice/comp.spice
.include ../spice/retime.spice
.param vicm=0.95 va=50m
.option method=gear

VDDR vddr 0 {vdd}
VDDC vddc 0 {vdd}
VSS vss 0 0

* clock: 0/VDD, 2 ns edges, through 50 ohm; rising edges at T/2 + k*T, falling at (k+1)*T
VCK cks 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
RCK cks clk 50

* comparator input: bit k is set at (k-1)*T + 20 ns, ahead of rising edge k at (k-1)*T + T/2
VIP sp 0 pwl(0 {vicm+va} {20n} {vicm+va} {22n} {vicm+va}
+ {tclk+20n} {vicm+va} {tclk+22n} {vicm-va} {2*tclk+20n} {vicm-va} {2*tclk+22n} {vicm+va}
+ {3*tclk+20n} {vicm+va} {3*tclk+22n} {vicm+va} {4*tclk+20n} {vicm+va} {4*tclk+22n} {vicm-va}
+ {5*tclk+20n} {vicm-va} {5*tclk+22n} {vicm-va} {6*tclk+20n} {vicm-va} {6*tclk+22n} {vicm+va}
+ {7*tclk+20n} {vicm+va} {7*tclk+22n} {vicm-va} {8*tclk+20n} {vicm-va} {8*tclk+22n} {vicm+va}
+ {9*tclk+20n} {vicm+va} {9*tclk+22n} {vicm+va} {12*tclk} {vicm+va})
VIN sn 0 {vicm}
XRP sp inp vss sky130_fd_pr__res_high_po w=0.35 l=431
XRN sn inn vss sky130_fd_pr__res_high_po w=0.35 l=431

XCMP vddc vss inp inn clk q qb comp
XDUT vddr vss clk q qb d db bs retime
CD d 0 45f
CDB db 0 45f
CBS bs 0 20f

* a defined start: D = 0 before the first bit
.ic v(q)=0 v(qb)={vdd} v(xdut.m)=0 v(xdut.mb)={vdd} v(xdut.s)=0 v(xdut.sb)={vdd} v(d)=0 v(db)={vdd}

.csparam vsup={vdd}
.csparam tck={tclk}

.control
set num_threads=1
let tstop = 11*tck
tran 0.05n $&tstop
let vh = vsup/2
* bits that the comparator sees in cycles 1 to 10; D holds bit k from CLK falling k*T to (k+1)*T
compose bits values 1 0 1 1 0 0 1 0 1 1
let errors = 0
let k = 1
while k le 10
  let tk = (k+1)*tck - 5n
  meas tran dk find v(d) at=$&tk
  let want = bits[k-1]
  if (dk gt vh) ne want
    let errors = errors + 1
  end
  let k = k + 1
end
* crossing levels of D and DB at the 7 changes
let x_max_v = 0
let k = 1
while k le 7
  meas tran xk find v(d) when v(d)=v(db) cross=$&k
  if xk gt x_max_v
    let x_max_v = xk
  end
  let k = k + 1
end
let both = (v(d) lt v(db)) * v(d) + (v(d) ge v(db)) * v(db)
let both_high_v = vecmax(both)
* delays: D rises at CLK falling edges 1 3 7 9, DB rises at 2 5 8
let td = 0
meas tran t1 trig v(clk) val=$&vh fall=1 targ v(d) val=$&vh rise=1
meas tran t2 trig v(clk) val=$&vh fall=3 targ v(d) val=$&vh rise=2
meas tran t3 trig v(clk) val=$&vh fall=7 targ v(d) val=$&vh rise=3
meas tran t4 trig v(clk) val=$&vh fall=9 targ v(d) val=$&vh rise=4
meas tran t5 trig v(clk) val=$&vh fall=2 targ v(db) val=$&vh rise=1
meas tran t6 trig v(clk) val=$&vh fall=5 targ v(db) val=$&vh rise=2
meas tran t7 trig v(clk) val=$&vh fall=8 targ v(db) val=$&vh rise=3
compose tds values $&t1 $&t2 $&t3 $&t4 $&t5 $&t6 $&t7
let td_ns = vecmax(tds) * 1e9
* overlap (both below VDD/2): at a D rise, DB falling through VDD/2 to D rising through it; at a D
* fall, D falling to DB rising. Equal overlaps at both changes delay both pulse edges alike (no
* error that follows the transition density).
meas tran o1 trig v(db) val=$&vh fall=1 targ v(d) val=$&vh rise=1
meas tran o2 trig v(db) val=$&vh fall=4 targ v(d) val=$&vh rise=4
meas tran o3 trig v(d) val=$&vh fall=1 targ v(db) val=$&vh rise=1
meas tran o4 trig v(d) val=$&vh fall=3 targ v(db) val=$&vh rise=3
let ovl_rise_ns = (o1 + o2) / 2 * 1e9
let ovl_fall_ns = (o3 + o4) / 2 * 1e9
let ta = tck
let tb = 10*tck
meas tran iavg avg i(VDDR) from=$&ta to=$&tb
let idd_ua = -iavg * 1e6
echo "errors = $&errors"
echo "x_max_v = $&x_max_v"
echo "both_high_v = $&both_high_v"
echo "td_ns = $&td_ns"
echo "ovl_rise_ns = $&ovl_rise_ns"
echo "ovl_fall_ns = $&ovl_fall_ns"
echo "idd_ua = $&idd_ua"
.endc
.end

* bias_start_cases: bias start-up from the states a power-up can leave (review R6), by case
* What the bench stands for: the bias and dac1 as in bias_start (IB1 drives the real dac1 at D = 1,
* OUTP into a 13 mV summing-node level through the ammeter VA1, the other outputs into 4/4 PMOS
* diodes), every node at 0 V at t = 0 (uic), VDD and VREF from sources. Cases (parameter case):
*   1: VDD and VREF ramp together from 0 over 1 ms (a slow supply); the event is the ramp's end.
*   2: VDD ramps in 10 us with VREF at 0 V; VREF ramps in 1 us from 50 us (a late reference,
*      after the supply's ramp is long over); the event is VREF's arrival (51 us).
*   3: VDD and VREF ramp in 10 us while a bench switch (1 ohm) holds IB1 at VDD, the zero-current
*      state; the switch opens at 50 us, the event.
* Figure err_pct: the largest |I1 - I1_design| / I1_design over 20 us to 30 us after the event,
* in %, where I1 is dac1's current into OUTP and I1_design = 2 VREF/2/(48 (R1 + Rsw)) from a one-unit
* replica here (one R1 unit and one SWN copy at VREF/96, as in bias_loop). A bias that stays off
* gives about 100, one that rings or creeps through the window its worst point. Also printed:
* i1_design_ua, i1_ua (I1 at the window's end), t_1pct_us (the last time after the event at which
* the error exceeded 1 %; 0 if it never did after the event).
.include ../spice/params.spice
.include ../spice/bias.spice
.include ../spice/dac1.spice
.param vdd=1.8 vref=1.2
.param case=1
* the event (end of the ramp, VREF's arrival, the release) and the window after it
.param tev={case == 1 ? 1m : (case == 2 ? 51u : 50u)}
.param tvdd={case == 1 ? 1m : 10u}
.param tva={case == 1 ? 0.5m : (case == 2 ? 50u : 5u)}
.param vva={case == 2 ? 0 : vref/2}
.param tvb={case == 1 ? 1m : (case == 2 ? 51u : 10u)}
.param vhold={case == 3 ? 1 : 0}
.param twin=20u tstop={tev + twin + 10u}
* gear: the trapezoidal rule left the ammeter's reading ringing, undamped, after the switch's step
.option reltol=1e-4 method=gear

VDD vdd 0 dc {vdd} pwl(0 0 {tvdd} {vdd})
VREF vref 0 dc {vref} pwl(0 0 {tva} {vva} {tvb} {vref})
XDUT vdd 0 vref ref ib1 ib2 ib3 ibt1 ibt2 ibc vcm bias
* dac1 on IB1, D = 1: its current into OUTP through the ammeter VA1
XD1 vdd 0 vdd 0 op on ib1 ref dac1
VA1 op op1 0
VSUM op1 0 0.013
VSUN on 0 0.013
XL2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 ibt1 ibt1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 ibt2 ibt2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL6 ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* case 3: the bench switch that holds IB1 at VDD until tev (open: 1e12 ohm)
VHOLD hold 0 dc 0 pwl(0 {vhold} {tev} {vhold} {tev + 10n} 0)
SHOLD vdd ib1 hold 0 swhold
.model swhold sw vt=0.5 vh=0 ron=1 roff=1e12

* design value of I1: dac1's two units copy Iref = VREF/2/(48 (R1 + Rsw)); one R1 unit and one
* SWN copy (gate at VDD) at VREF/96 carry Iref (as in bias_loop)
VRQ rq 0 dc {vref/96}
XRQ rq rq1 0 sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XMQ rq1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32

.csparam tevx={tev}
.csparam twinx={twin}
.tran 20n {tstop} 0 {case == 1 ? 200n : 50n} uic

.control
set num_threads=1
save i(va1) i(vrq) v(ib1)
run
let idz = -2*i(vrq)
let ie = abs(i(va1) - idz)/abs(idz)*100
let tw0 = tevx + twinx
let tw1 = tw0 + 10u
meas tran err_pct max ie from=$&tw0 to=$&tw1
let n = length(time) - 1
let i1_ua = i(va1)[n]*1e6
let i1_design_ua = idz[n]*1e6
* the last time after the event at which the error was above 1 %
let k = n
let t1 = 0
while k gt 0
  if time[k] lt tevx
    break
  end
  if ie[k] gt 1
    let t1 = (time[k] - tevx)*1e6
    break
  end
  let k = k - 1
end
let t_1pct_us = t1
print i1_design_ua i1_ua t_1pct_us
.endc
.end

* bias_start: bias start-up from all nodes at 0 V on a 10 us supply ramp
* VDD and VREF ramp 0 -> {vdd}, {vref} in 10 us with every node at 0 V (uic). err_pct is the
* IB1 current 20 us after the ramp (t = 30 us, the run's last point) against the settled value
* from the operating point of the same deck (the sources' dc values). A bias stuck at zero
* current gives err_pct near 100, never a small figure; an operating point that fell into the
* zero-current state would make the denominator near zero and the figure huge.
* Consumer stand-ins: IB1 the dac1 unit as a diode (pfet 32/16 under a 16/0.5 cascode with its
* gate at VSS, body at its source, the source gate at the cascode drain), the others 4/4 diodes.
.include ../spice/params.spice
.include ../spice/bias.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vref=1.2
.option reltol=1e-4

VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
VREF vref 0 dc {vref} pwl(0 0 10u {vref})
XDUT vdd 0 vref ib1 ib2 ib3 ibt1 ibt2 vcm bias
* IB1 through an ammeter into its stand-in
VA1 ib1 p1 0
XL1 c1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=16 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XL1C p1 0 c1 c1 sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XL2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 ibt1 ibt1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 ibt2 ibt2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op
let ifin = i(va1)
tran 20n 30u 0 50n uic
let n = length(time) - 1
let i30 = i(va1)[n]
let err_pct = abs(i30 - op1.ifin)/abs(op1.ifin)*100
let ib1_final_ua = -op1.ifin*1e6
print ib1_final_ua err_pct
.endc
.end

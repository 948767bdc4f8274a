* bias_start: bias start-up from all nodes at 0 V on a 10 us supply ramp
* VDD and VREF ramp 0 -> {vdd}, {vref} in 10 us with every node at 0 V (uic). err_pct is the
* current I1 of the real dac1 on IB1 (D = 1 into OUTP) 20 us after the ramp (t = 30 us, the run's
* last point) against the settled value
* from the operating point of the same deck (the sources' dc values). A bias stuck at zero
* current gives err_pct near 100, never a small figure; an operating point that fell into the
* zero-current state would make the denominator near zero and the figure huge.
* Loads: IB1 (the gate line) drives the real dac1 at D = 1 (D tied to the ramping supply, DB at 0),
* OUTP into a 13 mV source through the ammeter VA1 (a summing node's level), OUTN at 13 mV; the
* other outputs into 4/4 PMOS diodes. Figures: i1_final_ua (dac1's settled current), err_pct.
.include ../spice/params.spice
.include ../spice/bias.spice
.include ../spice/dac1.spice
.param vdd=1.8 vref=1.2
.option reltol=1e-4
* gear: the trapezoidal rule left the ammeter's reading ringing after the start-up's fast edge
* (0.1 to 0.4 % on a settled circuit); gear damps it
.option method=gear

VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
VREF vref 0 dc {vref} pwl(0 0 10u {vref})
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

.control
set num_threads=1
op
let ifin = i(va1)
tran 20n 30u 0 50n uic
let n = length(time) - 1
let i30 = i(va1)[n]
let err_pct = abs(i30 - op1.ifin)/abs(op1.ifin)*100
let i1_final_ua = op1.ifin*1e6
print i1_final_ua err_pct
.endc
.end

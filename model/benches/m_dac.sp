m_dac: the loop model's DAC timing: DAC1's current step after the clock's falling edge
* For the real-number model (model/loop.sv), run by python/meret/model_bench.py at the corner of the
* run, through the header and the cells' netlist that signoff gives (the driver adds those lines).
*
* What the bench stands for: retime as in the modulator (CLK from 50 ohm with 2 ns edges; Q and QB
* from a bench source standing for the comparator, changing 3 ns after each rising edge), its D and DB
* loaded by dac1, dac2, dac3, dacb (EN low) and ovld (the modulator's loads on them, with the wire
* estimates), BS by 20 fF. The bias is the real block; each DAC's outputs are held at its summing
* nodes' levels (13 mV, VCM, VCM + I3 R3 / 2) by bench sources, whose currents give DAC1's
* differential current id1 (into OUTN's node less into OUTP's, as m_dc). Q is 0 for clocks 0 to 3, 1
* for 4 to 7 and 0 again from 8: D rises at the falling edge after rising edge 4 and falls after 8.
* Figures (s): t_dac_r and t_dac_f, from the clock pin's falling edge (its 50 % point) to id1's
* midpoint, for D rising and falling; tr_dac_r and tr_dac_f, the 10 % to 90 % time of id1 over 0.8
* (the ramp of the same slope).
.include ../../spice/params.spice
.param tck0={tclk/4} vsum1=0.013 vsum2={0.75*vref} vsum3={0.75*vref + 0.0425}
.param tq1={tck0 + 4*tclk + 3n} tq0={tck0 + 8*tclk + 3n}

VDD vdd 0 {vdd}
VREFS vref_src 0 {vref}
RREF vref_src vref 10
CREF vref 0 10p
VCLK clk_src 0 PULSE(0 {vdd} {tck0} 2n 2n {tclk/2 - 2n} {tclk})
RCLK clk_src clk 50
CWCLK clk 0 30f
VQ q 0 PWL(0 0 {tq1} 0 {tq1 + 0.3n} {vdd} {tq0} {vdd} {tq0 + 0.3n} 0)
VQB qb 0 PWL(0 {vdd} {tq1} {vdd} {tq1 + 0.3n} 0 {tq0} 0 {tq0 + 0.3n} {vdd})
VEN en 0 0

XBIAS vdd 0 vref refb ib1 ib2 ib3 ibt1 ibt2 ibc vcm bias
VREFM refd refb 0
XL1 ibt1 ibt1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 ibt2 ibt2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

XRET vdd 0 clk q qb d db bs retime
CBS bs 0 20f
CWD d 0 30f
CWDB db 0 30f
XOVL vdd 0 clk d db ovl ovld
COVL ovl 0 20f

VS1P s1p 0 {vsum1}
VS1N s1n 0 {vsum1}
XDAC1 vdd 0 d db s1n s1p ib1 refd dac1
VS2P s2p 0 {vsum2}
VS2N s2n 0 {vsum2}
XDAC2 vdd 0 d db s2p s2n ib2 dac2
VS3P s3p 0 {vsum3}
VS3N s3n 0 {vsum3}
XDAC3 vdd 0 d db s3n s3p ib3 dac3
XDACB vdd 0 d db en ibc ib2 ib3 s1n s1p s2p s2n s3n s3p dacb

* a defined start: retime's latches at Q = 0, the detector's counter at 0
.ic v(xret.m)=0 v(xret.mb)={vdd} v(xret.s)=0 v(xret.sb)={vdd}
+ v(xovl.F0a)=0 v(xovl.F1a)=0 v(xovl.F2a)=0 v(xovl.F3a)=0 v(xovl.F4a)=0 v(xovl.F5a)=0
+ v(xovl.F0s)={vdd} v(xovl.F1s)={vdd} v(xovl.F2s)={vdd} v(xovl.F3s)={vdd} v(xovl.F4s)={vdd}
+ v(xovl.F5s)={vdd} v(xovl.FAa)=0 v(xovl.FAs)={vdd} v(xovl.FOa)=0 v(xovl.FOs)={vdd}
.nodeset v(refb)={vref/2}
.option trtol=1
.csparam tck={tclk}
.csparam t0={tck0}
.csparam vsup={vdd}

.control
set num_threads=1
save v(clk) i(VS1P) i(VS1N)
let tstop = t0 + 11*tck
tran 0.05n $&tstop
let id1 = i(VS1P) - i(VS1N)
let vh = vsup/2
* D rising: after rising edge 4; the levels a clock before and a clock after
let tf = t0 + 4.5*tck
let tb = tf - tck
let ta = tf + tck
meas tran lo find id1 at=$&tb
meas tran hi find id1 at=$&ta
meas tran tc when v(clk)=$&vh fall=5
let m50 = (lo + hi)/2
let m10 = lo + 0.1*(hi - lo)
let m90 = lo + 0.9*(hi - lo)
meas tran t50 when id1=$&m50 cross=1 from=$&tb
meas tran t10 when id1=$&m10 cross=1 from=$&tb
meas tran t90 when id1=$&m90 cross=1 from=$&tb
let t_dac_r = t50 - tc
let tr_dac_r = abs(t90 - t10)/0.8
echo "t_dac_r = $&t_dac_r"
echo "tr_dac_r = $&tr_dac_r"
* D falling: after rising edge 8
let tf = t0 + 8.5*tck
let tb = tf - tck
let ta = tf + tck
meas tran lo find id1 at=$&tb
meas tran hi find id1 at=$&ta
meas tran tc when v(clk)=$&vh fall=9
let m50 = (lo + hi)/2
let m10 = lo + 0.1*(hi - lo)
let m90 = lo + 0.9*(hi - lo)
meas tran t50 when id1=$&m50 cross=1 from=$&tb
meas tran t10 when id1=$&m10 cross=1 from=$&tb
meas tran t90 when id1=$&m90 cross=1 from=$&tb
let t_dac_f = t50 - tc
let tr_dac_f = abs(t90 - t10)/0.8
echo "t_dac_f = $&t_dac_f"
echo "tr_dac_f = $&tr_dac_f"
.endc
.end

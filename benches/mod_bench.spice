* The whole-modulator bench, shared by mod_dc, mod_range and mod_test: each deck sets vin_d (the
* differential input), vcm (the input common mode, the shunt's ground offset) and test (0 or 1),
* then includes this file.
*
* What the bench stands for: a low-side shunt (the sources below) reaches the pins through 10 ohm a
* side and 2 pF of pin and routing capacitance; VREF comes from a 1.2 V bench reference through 10 ohm
* with 10 pF on chip; CLK is a 6.5 MHz square wave from 50 ohm with 2 ns edges; TEST from 50 ohm;
* BS loads 20 fF (the decimator's input and its wire).
*
* Timing: the clock's rising edges (comparator decisions) are at tck0 + k T; retime moves each bit to BS
* at the falling edge after, and the bits are read at the rising edge after that, mid-bit. Start-up
* (the bias loop, the CMFBs, the integrators) takes tstart; the first bit read is the first rising
* edge after it, and 64 + 256 bits are read (the specification's mean), with one more clock of margin.

.include ../spice/params.spice
.include ../spice/modulator.spice
.include ../spice/bias.spice
.include ../spice/inmux.spice
.include ../spice/ota1.spice
.include ../spice/dac1.spice
.include ../spice/ota2.spice
.include ../spice/dac2.spice
.include ../spice/dac3.spice
.include ../spice/comp.spice
.include ../spice/retime.spice

.param tstart=8u tck0={tclk/4}
.param kfirst={ceil((tstart - tck0) / tclk)}
.param t_first_p={tck0 + 1n + kfirst * tclk}
.param tstop={t_first_p + 321 * tclk}

VDD vdd 0 {vdd}
VSS vss 0 0
VREFS vref_src 0 {vref}
RREF vref_src vref 10
CREF vref 0 10p

* the shunt: INP - INN = vin_d about vcm
VINP sp 0 {vcm + vin_d / 2}
VINN sn 0 {vcm - vin_d / 2}
RINP sp inp 10
RINN sn inn 10
CINP inp 0 2p
CINN inn 0 2p

VCLK clk_src 0 PULSE(0 {vdd} {tck0} 2n 2n {tclk / 2 - 2n} {tclk})
RCLK clk_src clk 50
VTEST test_src 0 {test * vdd}
RTEST test_src test 50

xdut vdd vss vref clk test inp inn bs modulator
CBS bs 0 20f

* A defined start for the latches (comparator's SR latch, retime's master and slave), and the
* integrators' outputs near VCM, so that the operating point is found and no latch starts
* metastable (a failed operating point would fall back to a transient one).
.ic v(xdut.q)=0 v(xdut.qb)={vdd} v(xdut.xretime.m)=0 v(xdut.xretime.mb)={vdd}
+ v(xdut.xretime.s)=0 v(xdut.xretime.sb)={vdd}
.nodeset v(xdut.o1p)=0.9 v(xdut.o1n)=0.9 v(xdut.o2p)=0.9 v(xdut.o2n)=0.9

* trtol=1 (7 by default): the truncation-error control must resolve the retiming flip-flop's two
* non-overlapping phases at each clock edge; with the default, steps of up to 1 ns across an edge
* let a decision race through both latches in one step at ff_hot (design notes, "Benches and tools")
.option trtol=1
.tran 1n {tstop} 0 5n
* constant vectors for the post script (python/meret/post_mean.py), which reads them from the log
.csparam t_first={t_first_p}
.csparam tclk_s={tclk}
.csparam vdd_v={vdd}

.control
set num_threads=1
save v(bs) i(vdd)
run
* supply current over the 320 clocks of the mean
let t_end = t_first + 320 * tclk_s
meas tran idd_avg avg i(vdd) from=$&t_first to=$&t_end
let idd_ua = -idd_avg * 1e6
print idd_ua
print t_first
print tclk_s
print vdd_v
wrdata bs.txt v(bs)
.endc

* blk_dac1: dac1 on bias's gate line, I1 into OUTP and OUTN at -0.1 V and +0.1 V, both codes
* What the bench stands for: dac1 with the real bias driving its IB port (bias's IB1, the reference
* unit's gate line), VREF from a source, D and DB from 0/VDD sources through 50 ohm, the outputs
* held by sources (the summing nodes at the ends of the input common-mode range); bias's other
* outputs into 4/4 PMOS diodes. Iref is the reference leg's current at REF (an ammeter).
* Figures, for each code and output level: the current into the selected output (i_on_ua), into
* the other (i_off_ua), the ratio I1/Iref (ratio), the gate line's distance below VDD
* (ib_below_vdd), the source units' current from VDD (idd_ua: dac1's supply less Iref), and
* iref_err_pct (Iref against its design value VREF/2/(48 (R1 + Rsw)) from a one-unit replica, as in
* bias_loop: it shows the operating point with the bias at its current).
.include ../spice/params.spice
.include ../spice/bias.spice
.include ../spice/dac1.spice
.param vdd=1.8 vref=1.2
.param code=1 vo=-0.1
VDD vdd 0 {vdd}
VREF vref 0 {vref}
VDS ds 0 {code*vdd}
RD ds d 50
VDBS dbs 0 {(1-code)*vdd}
RDB dbs db 50
VOP op 0 {vo}
VON on 0 {vo}
XB vdd 0 vref refb ib1 ib2 ib3 ibt1 ibt2 ibc vcm bias
XL6 ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the reference leg's current (in dac1) through its own ammeter
VREFM refd refb 0
XL2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 ibt1 ibt1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 ibt2 ibt2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.nodeset v(refb)={vref/2} v(ib1)={vdd-1.3}
* design value of Iref: one R1 unit and one SWN copy (gate at VDD) at VREF/96 (as in bias_loop)
VRQ rq 0 {vref/96}
XRQ rq rq1 0 sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XMQ rq1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
* dac1's supply through its own ammeter
VDDA vdd vdda 0
X1 vdda 0 d db op on ib1 refd dac1
.control
set num_threads=1
foreach c 1 0
  foreach v -0.1 0.1
    alterparam code=$c
    alterparam vo=$v
    reset
    op
    if $c = 1
      let ion = i(VOP)*1e6
      let ioff = i(VON)*1e6
    else
      let ion = i(VON)*1e6
      let ioff = i(VOP)*1e6
    end
    let iref = i(VREFM)*1e6
    let ratio = ion/iref
    let ibv = v(vdd) - v(ib1)
    let idd = (i(VDDA) - i(VREFM))*1e6
    let irerr = (i(VREFM) + i(VRQ))/(-i(VRQ))*100
    echo "code $c, outputs at $v V:"
    echo "i_on_ua = $&ion"
    echo "i_off_ua = $&ioff"
    echo "ratio = $&ratio"
    echo "ib_below_vdd = $&ibv"
    echo "idd_ua = $&idd"
    echo "iref_err_pct = $&irerr"
  end
end
.endc
.end

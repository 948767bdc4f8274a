* blk_ovld: the overload detector on its own: OVL 24 clocks after the last change of the bit, for 40
* clocks whatever the bit does then, and never for runs of 20
* What the bench stands for: CLK from 50 ohm with 2 ns edges (the pin), D and DB from retime's
* drivers (0/VDD sources through 200 ohm, 1 ns edges, changing 1 ns after CLK falling), OVL loading
* dacb's gates (12 fF). The bit: runs of 20, 20, 20 (no OVL allowed), then 40 ones (OVL 24 clocks after
* the change), then changes every 3 clocks (OVL must stay high for its 40 clocks). Counter at 0.
* Figures: false_ovl (OVL's highest level over the runs of 20, over VDD), ovl_clocks (clocks from the
* change to OVL rising), ovl_len (clocks that OVL stays high).
.include ../spice/ovld.spice
.param vdd=1.8 tclk=153.8n tck0={tclk/4}
VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} {tck0} 2n 2n {tclk/2 - 2n} {tclk})
RCLK clk_src clk 50
VD ds 0 PWL(0 {0*vdd} 3192.3n {0*vdd} 3193.3n {1*vdd} 6268.3n {1*vdd} 6269.3n {0*vdd} 9344.3n {0*vdd} 9345.3n {1*vdd} 15496.3n {1*vdd} 15497.3n {0*vdd} 15957.7n {0*vdd} 15958.7n {1*vdd} 16419.1n {1*vdd} 16420.1n {0*vdd} 16880.5n {0*vdd} 16881.5n {1*vdd} 17341.9n {1*vdd} 17342.9n {0*vdd} 17803.3n {0*vdd} 17804.3n {1*vdd} 18264.7n {1*vdd} 18265.7n {0*vdd} 18726.1n {0*vdd} 18727.1n {1*vdd} 19187.5n {1*vdd} 19188.5n {0*vdd} 19648.9n {0*vdd} 19649.9n {1*vdd} 20110.3n {1*vdd} 20111.3n {0*vdd} 20571.7n {0*vdd} 20572.7n {1*vdd} 21033.1n {1*vdd} 21034.1n {0*vdd} 21494.5n {0*vdd} 21495.5n {1*vdd} 21955.9n {1*vdd} 21956.9n {0*vdd} 22417.3n {0*vdd} 22418.3n {1*vdd})
RD ds d 200
VDB dbs 0 PWL(0 {1*vdd} 3192.3n {1*vdd} 3193.3n {0*vdd} 6268.3n {0*vdd} 6269.3n {1*vdd} 9344.3n {1*vdd} 9345.3n {0*vdd} 15496.3n {0*vdd} 15497.3n {1*vdd} 15957.7n {1*vdd} 15958.7n {0*vdd} 16419.1n {0*vdd} 16420.1n {1*vdd} 16880.5n {1*vdd} 16881.5n {0*vdd} 17341.9n {0*vdd} 17342.9n {1*vdd} 17803.3n {1*vdd} 17804.3n {0*vdd} 18264.7n {0*vdd} 18265.7n {1*vdd} 18726.1n {1*vdd} 18727.1n {0*vdd} 19187.5n {0*vdd} 19188.5n {1*vdd} 19648.9n {1*vdd} 19649.9n {0*vdd} 20110.3n {0*vdd} 20111.3n {1*vdd} 20571.7n {1*vdd} 20572.7n {0*vdd} 21033.1n {0*vdd} 21034.1n {1*vdd} 21494.5n {1*vdd} 21495.5n {0*vdd} 21955.9n {0*vdd} 21956.9n {1*vdd} 22417.3n {1*vdd} 22418.3n {0*vdd})
RDB dbs db 200
XO vdd 0 clk d db ovl ovld
COVL ovl 0 12f
.ic v(xo.F0a)=0 v(xo.F1a)=0 v(xo.F2a)=0 v(xo.F3a)=0 v(xo.F4a)=0 v(xo.F5a)=0 v(xo.FAa)=0
+ v(xo.F0s)={vdd} v(xo.F1s)={vdd} v(xo.F2s)={vdd} v(xo.F3s)={vdd} v(xo.F4s)={vdd} v(xo.F5s)={vdd} v(xo.FAs)={vdd} v(xo.FOa)=0 v(xo.FOs)={vdd}
.csparam tclk_c={tclk}
.csparam tck0_c={tck0}
.csparam vdd_c={vdd}
.control
set num_threads=1
tran 0.2n 22u 0 1n
let t_change = tck0_c + 60*tclk_c + tclk_c/2 + 1e-9
meas tran ovl_max max v(ovl) from=0 to=$&t_change
let false_ovl = ovl_max/vdd_c
meas tran t_rise when v(ovl)=0.9 rise=1
meas tran t_fall when v(ovl)=0.9 fall=1
let ovl_clocks = (t_rise - t_change)/tclk_c
let ovl_len = (t_fall - t_rise)/tclk_c
print false_ovl ovl_clocks ovl_len
.endc
.end

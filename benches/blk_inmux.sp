* blk_inmux: inmux switch resistance, divider current in normal mode, test-mode taps, ideal mean
* 1. Normal mode (TEST = 0): 5 uA from OUTP into INP (DAC1's common-mode current leaving into the
*    shunt) with INP at -50, 0, +50 mV: rsw_ohm = (V(OUTP) - V(INP))/5 uA at each.
* 2. Normal mode: current drawn from VREF by the divider (must be nothing).
* 3. Test mode (TEST = 1), OUTP/OUTN open: tap voltages. Then R1 (one unit) from each output to a
*    summing node, I1 = VREF/(48*(Ru + Rsw)) split (1+m)/2 : (1-m)/2 between them, and the m that
*    makes the summing nodes equal: the mean that the loop would settle to with ideal blocks
*    (the sign is that of the normal mode with INP above INN).
.include ../spice/params.spice
.include ../spice/inmux.spice
.param vdd=1.8 vref=1.2
.option reltol=1e-4

VDD vdd 0 {vdd}
VREF vref 0 {vref}
* TEST through 50 ohm
VTEST tsrc 0 0
RTEST tsrc test 50
VINP inp 0 0
VINN inn 0 0
XDUT vdd 0 vref test inp inn outp outn inmux
* R1 units to the summing nodes, and DAC-like current sources into them
XR1P outp sump 0 sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XR1N outn sumn 0 sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
IP 0 sump 0
IN 0 sumn 0
* a unit alone, to know Ru at this corner
XRU ru 0 0 sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
VRU ru 0 0.1

.csparam vddc={vdd}
.csparam vrefc={vref}

.control
set num_threads=1
* ---- 1. normal mode, Rsw over the input common mode ----
alter VTEST dc = 0
alter IP dc = 5u
alter IN dc = 5u
foreach cm -0.05 0 0.05
  alter VINP dc = $cm
  alter VINN dc = $cm
  op
  let vcm_mv = $cm*1000
  print vcm_mv
  let rsw_ohm = (v(outp) - v(inp))/5u
  print rsw_ohm
  let rsw_ohm = (v(outn) - v(inn))/5u
  print rsw_ohm
end
* Rsw at 0 V common mode and Ru, for I1 below; divider current in normal mode
alter VINP dc = 0
alter VINN dc = 0
op
let r = (v(outp) - v(inp))/5u
set rsw0 = "$&r"
let r = 0.1/(-i(VRU))
set ru0 = "$&r"
let idiv_normal_na = -i(VREF)*1e9
print idiv_normal_na
* ---- 3. test mode, taps open ----
alter VTEST dc = $&vddc
alter IP dc = 0
alter IN dc = 0
op
let vtap_p_mv = v(outp)*1000
let vtap_n_mv = v(outn)*1000
let vtap_diff_mv = (v(outp) - v(outn))*1000
let vtap_cm_mv = (v(outp) + v(outn))*500
let idiv_test_ua = -i(VREF)*1e6
print vtap_p_mv vtap_n_mv vtap_diff_mv vtap_cm_mv idiv_test_ua
set vdopen = "$&vtap_diff_mv"
let i1v = vrefc/(48*($ru0 + $rsw0))
set i1 = "$&i1v"
* m = 0: I1/2 into each summing node (the common-mode current alone)
let ih = $i1/2
alter IP dc = $&ih
alter IN dc = $&ih
op
let d = v(sump) - v(sumn)
set d0 = "$&d"
let vsum_cm_mv = (v(sump) + v(sumn))*500
let tap_cm_shift_uv = ((v(outp) - v(outn))*1000 - $vdopen)*1000
print vsum_cm_mv tap_cm_shift_uv
* m = -1: all of I1 into the N side
alter IP dc = 0
alter IN dc = $i1
op
let d = v(sump) - v(sumn)
let m_ideal = $d0/($d0 - d)
let eps = $rsw0/$ru0
print eps m_ideal
.endc
.end

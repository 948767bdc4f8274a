blk_dac23: dac2 and dac3 output currents at both codes, and over their output range
* One operating point of eight copies, each held at one condition: outputs held by voltage sources
* (dac2 at VCM = 0.9 V, as OTA2's summing nodes hold them; dac3 at 0.95 V, the comparator's side of
* R3), each IB port sunk by a current source as bias does (i2/2 for dac2, i3 for dac3, from
* params.spice), D and DB static at the copy's code.
* Figures (currents into the output node in uA; a sink is negative):
*   d2p_1, d2n_1: dac2 into OUTP, OUTN at D = 1; d2p_0, d2n_0 at D = 0
*   d2_step_ua: dac2's differential step, ((d2p_1 - d2n_1) - (d2p_0 - d2n_0))/2 (ideal i2)
*   d2_cm_na: dac2's common-mode current at D = 1, d2p_1 + d2n_1, in nA (ideal 0)
*   d2_lo_pct, d2_hi_pct: dac2's source at 0.8 V and 1.0 V against 0.9 V (D = 0, into OUTN)
*   d2k_lo_pct, d2k_hi_pct: the same for dac2's sink (D = 0, out of OUTP)
*   d3p_1, d3n_1, d3p_0, d3n_0: dac3 likewise
*   d3_lo_pct, d3_hi_pct: dac3's source at 0.65 V and 1.3 V against 0.95 V (the comparator inputs
*   swing with OTA2's outputs)
*   idd2_ua, idd3_ua: each DAC's VDD current (D = 1, outputs at their nominal level), the current
*   that bias sinks out of IB included
*   ib2_vsg_v, ib3_vsg_v: how far below VDD the IB ports sit
.include ../spice/params.spice
.include ../spice/dac2.spice
.include ../spice/dac3.spice
.param vo2=0.9 vo3=0.95

VDD vdd 0 {vdd}
VDD2 vdd2 0 {vdd}
VDD3 vdd3 0 {vdd}
VSS vss 0 0
VD1 d1 0 {vdd}
VD0 d0 0 0

* dac2 at D = 1 and D = 0, outputs at vo2
IB2A ib2a 0 {i2/2}
VO2AP o2ap 0 {vo2}
VO2AN o2an 0 {vo2}
X2A vdd2 vss d1 d0 o2ap o2an ib2a dac2
IB2B ib2b 0 {i2/2}
VO2BP o2bp 0 {vo2}
VO2BN o2bn 0 {vo2}
X2B vdd vss d0 d1 o2bp o2bn ib2b dac2
* dac2 at D = 0, outputs 0.1 V below and above vo2
IB2C ib2c 0 {i2/2}
VO2CP o2cp 0 {vo2-0.1}
VO2CN o2cn 0 {vo2-0.1}
X2C vdd vss d0 d1 o2cp o2cn ib2c dac2
IB2D ib2d 0 {i2/2}
VO2DP o2dp 0 {vo2+0.1}
VO2DN o2dn 0 {vo2+0.1}
X2D vdd vss d0 d1 o2dp o2dn ib2d dac2

* dac3 at D = 1 and D = 0, outputs at vo3
IB3A ib3a 0 {i3}
VO3AP o3ap 0 {vo3}
VO3AN o3an 0 {vo3}
X3A vdd3 vss d1 d0 o3ap o3an ib3a dac3
IB3B ib3b 0 {i3}
VO3BP o3bp 0 {vo3}
VO3BN o3bn 0 {vo3}
X3B vdd vss d0 d1 o3bp o3bn ib3b dac3
* dac3 at D = 0, OUTN at 0.65 V and 1.3 V
IB3C ib3c 0 {i3}
VO3CP o3cp 0 {vo3}
VO3CN o3cn 0 0.65
X3C vdd vss d0 d1 o3cp o3cn ib3c dac3
IB3D ib3d 0 {i3}
VO3DP o3dp 0 {vo3}
VO3DN o3dn 0 1.3
X3D vdd vss d0 d1 o3dp o3dn ib3d dac3

.control
set num_threads=1
op
* a voltage source's current is positive flowing into its + node from the circuit: into the output
let d2p_1 = i(VO2AP) * 1e6
let d2n_1 = i(VO2AN) * 1e6
let d2p_0 = i(VO2BP) * 1e6
let d2n_0 = i(VO2BN) * 1e6
let d2_step_ua = ((d2p_1 - d2n_1) - (d2p_0 - d2n_0)) / 2
let d2_cm_na = (d2p_1 + d2n_1) * 1e3
let d2_lo_pct = 100 * (i(VO2CN) / i(VO2BN) - 1)
let d2_hi_pct = 100 * (i(VO2DN) / i(VO2BN) - 1)
let d2k_lo_pct = 100 * (i(VO2CP) / i(VO2BP) - 1)
let d2k_hi_pct = 100 * (i(VO2DP) / i(VO2BP) - 1)
let d3p_1 = i(VO3AP) * 1e6
let d3n_1 = i(VO3AN) * 1e6
let d3p_0 = i(VO3BP) * 1e6
let d3n_0 = i(VO3BN) * 1e6
let d3_lo_pct = 100 * (i(VO3CN) / i(VO3BN) - 1)
let d3_hi_pct = 100 * (i(VO3DN) / i(VO3BN) - 1)
let idd2_ua = -i(VDD2) * 1e6
let idd3_ua = -i(VDD3) * 1e6
let ib2_vsg_v = vdd - v(ib2a)
let ib3_vsg_v = vdd - v(ib3a)
echo "d2p_1 = $&d2p_1"
echo "d2n_1 = $&d2n_1"
echo "d2p_0 = $&d2p_0"
echo "d2n_0 = $&d2n_0"
echo "d2_step_ua = $&d2_step_ua"
echo "d2_cm_na = $&d2_cm_na"
echo "d2_lo_pct = $&d2_lo_pct"
echo "d2_hi_pct = $&d2_hi_pct"
echo "d2k_lo_pct = $&d2k_lo_pct"
echo "d2k_hi_pct = $&d2k_hi_pct"
echo "d3p_1 = $&d3p_1"
echo "d3n_1 = $&d3n_1"
echo "d3p_0 = $&d3p_0"
echo "d3n_0 = $&d3n_0"
echo "d3_lo_pct = $&d3_lo_pct"
echo "d3_hi_pct = $&d3_hi_pct"
echo "idd2_ua = $&idd2_ua"
echo "idd3_ua = $&idd3_ua"
echo "ib2_vsg_v = $&ib2_vsg_v"
echo "ib3_vsg_v = $&ib3_vsg_v"
.endc
.end

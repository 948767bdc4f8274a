* inmux: input switches (normal mode to the pins, test mode to a divider of VREF)
.subckt inmux VDD VSS VREF TEST INP INN OUTP OUTN
* ---- TEST BUFFER ----
* tb = not TEST (SWN gates, supply switch), tt = TEST (SWT gates)
XMI1P tb TEST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N tb TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMI2P tt tb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N tt tb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* ---- SWN ----
* 20/0.5 nf=4, about 100 ohm at Vgs = VDD, 4 % of R1 (bias's Rrep copies it)
XSWNP OUTP tb INP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XSWNN OUTN tb INN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
* ---- SWT ----
* the same device, so Rswt = Rsw in the ideal mean
XSWTP OUTP tt A VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
XSWTN OUTN tt C VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
* ---- DIVIDER SUPPLY SWITCH ----
* 40/0.15 nf=8 (lowest |Vth|, Vsg = VREF), well at VREF; about 0.2 kohm, 0.15 % of T: closed in test mode only
XMPW top tb VREF VREF sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* ---- DIVIDER ----
* T = 48 units in series + 6 in parallel
XRT1 top t1 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT2 t1 t2 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT3 t2 t3 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT4 t3 t4 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT5 t4 t5 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT6 t5 t6 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT7 t6 t7 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT8 t7 t8 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT9 t8 t9 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT10 t9 t10 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT11 t10 t11 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT12 t11 t12 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT13 t12 t13 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT14 t13 t14 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT15 t14 t15 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT16 t15 t16 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT17 t16 t17 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT18 t17 t18 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT19 t18 t19 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT20 t19 t20 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT21 t20 t21 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT22 t21 t22 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT23 t22 t23 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT24 t23 t24 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT25 t24 t25 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT26 t25 t26 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT27 t26 t27 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT28 t27 t28 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT29 t28 t29 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT30 t29 t30 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT31 t30 t31 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT32 t31 t32 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT33 t32 t33 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT34 t33 t34 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT35 t34 t35 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT36 t35 t36 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT37 t36 t37 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT38 t37 t38 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT39 t38 t39 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT40 t39 t40 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT41 t40 t41 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT42 t41 t42 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT43 t42 t43 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT44 t43 t44 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT45 t44 t45 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT46 t45 t46 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT47 t46 t47 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRT48 t47 t48 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRTP1 t48 A VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRTP2 t48 A VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRTP3 t48 A VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRTP4 t48 A VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRTP5 t48 A VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRTP6 t48 A VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
* Rm = 1 unit (the taps' difference)
XRM A B VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
* Rb = 2 units in parallel
XRBP1 B VSS VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRBP2 B VSS VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
* sN = 1 unit || 24 units in series: equalizes tap N's Thevenin resistance with tap P's
XRS B C VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS1 B s1 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS2 s1 s2 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS3 s2 s3 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS4 s3 s4 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS5 s4 s5 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS6 s5 s6 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS7 s6 s7 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS8 s7 s8 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS9 s8 s9 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS10 s9 s10 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS11 s10 s11 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS12 s11 s12 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS13 s12 s13 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS14 s13 s14 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS15 s14 s15 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS16 s15 s16 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS17 s16 s17 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS18 s17 s18 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS19 s18 s19 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS20 s19 s20 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS21 s20 s21 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS22 s21 s22 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS23 s22 s23 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
XRSS24 s23 C VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
.ends inmux

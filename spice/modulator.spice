* modulator: the whole modulator (leaf blocks with R1, C1, R2, C2, R3; included by the benches)
.subckt modulator VDD VSS VREF CLK TEST INP INN BS OVL

* Bias, reference and common mode
xbias VDD VSS VREF ref ib1 ib2 ib3 ibt1 ibt2 ibc vcm bias

* Input: normal-mode switches, test divider
xmux VDD VSS VREF TEST INP INN mp mn inmux

* Integrator 1: R1 is one res_high_po unit a side (the same unit as the bias resistor's 48, so full
* scale is a ratio); C1 is four MIM units a side, top plate on the summing node, bottom plate on the
* op-amp output (its parasitic to substrate then loads a driven node).
xr1p mp sp1 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
xr1n mn sn1 VSS sky130_fd_pr__res_high_po w={runit_w} l={runit_l}
xc1p1 sp1 o1n sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
xc1p2 sp1 o1n sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
xc1p3 sp1 o1n sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
xc1p4 sp1 o1n sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
xc1n1 sn1 o1p sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
xc1n2 sn1 o1p sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
xc1n3 sn1 o1p sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
xc1n4 sn1 o1p sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_w}
xota1 VDD VSS sp1 sn1 o1p o1n vcm ibt1 ota1
* DAC1 at D = 1 feeds sn1, which pulls x1 down
xdac1 VDD VSS d db sn1 sp1 ib1 ref dac1

* Integrator 2: R2 w 0.35 um strips from OTA1's outputs, C2 one MIM unit a side
xr2p o1n sp2 VSS sky130_fd_pr__res_high_po w=0.35 l={r2_l}
xr2n o1p sn2 VSS sky130_fd_pr__res_high_po w=0.35 l={r2_l}
xc2p sp2 o2n sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_w}
xc2n sn2 o2p sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_w}
xota2 VDD VSS sp2 sn2 o2p o2n vcm ibt2 ota2
* DAC2 at D = 1 sources into sp2 and sinks from sn2, which pulls x2 down
xdac2 VDD VSS d db sp2 sn2 ib2 dac2

* Direct path a3: R3 from OTA2's outputs to the comparator, DAC3's step across it
xr3p o2n cp VSS sky130_fd_pr__res_high_po w=0.35 l={r3_l}
xr3n o2p cn VSS sky130_fd_pr__res_high_po w=0.35 l={r3_l}
* DAC3 at D = 1 feeds cn, which lowers y = cp - cn
xdac3 VDD VSS d db cn cp ib3 dac3

* Quantizer and retiming: the comparator decides on CLK rising, retime moves the decision to the
* DACs on CLK falling (the DAC pulse from 0.5 to 1.5 clock)
xcomp VDD VSS cp cn CLK q qb comp
xretime VDD VSS CLK q qb d db BS retime
* recovery from overload (review R1): after 24 clocks with no change of the bit the detector holds ovl
* high for 40 clocks, and dacb triples every feedback path meanwhile (the loop then sees a third of
* its input). OVL is a port: the bitstream is not a reading while it is high (a status bit for the
* decimator and the fuel gauge's firmware)
xovld VDD VSS CLK d db OVL ovld
xdacb VDD VSS d db OVL ibc ib2 ib3 sn1 sp1 sp2 sn2 cn cp dacb

* Estimated wire loads, to VSS. On OTA1's and OTA2's outputs they add the MIM bottom plates of C1 and
* C2 (metal 3 to substrate, which the kit's MIM model leaves out), from the kit's Magic extraction
* rules (12.37 aF/um2 of area, 40.99 aF/um of edge): C1's four 70.8 um plates a side are 20,060 um2
* and 1,133 um of edge, 294 fF; C2's 19.2 um plate 7.5 fF
cw_sp1 sp1 VSS 20f
cw_sn1 sn1 VSS 20f
cw_o1p o1p VSS 334f
cw_o1n o1n VSS 334f
cw_sp2 sp2 VSS 10f
cw_sn2 sn2 VSS 10f
cw_o2p o2p VSS 18f
cw_o2n o2n VSS 18f
cw_cp cp VSS 5f
cw_cn cn VSS 5f
cw_d d VSS 30f
cw_db db VSS 30f
cw_vcm vcm VSS 20f
cw_clk CLK VSS 30f
.ends modulator

* dacb: recovery DACs, twice DAC1, DAC2 and DAC3 in parallel with them while the overload detector holds EN
.subckt dacb VDD VSS D DB EN IBC IB2 IB3 O1P O1N O2P O2N O3P O3N

* While EN is high every feedback path carries three times its current, so with ideal op-amps the
* loop is the normal loop with its input divided by three and its states scaled by three (OTA1 and
* OTA2 leave their linear range in a recovery: review A3). With EN low every
* switch here is off and the sources draw nothing.

* ---- SWITCH DRIVERS ----
* gp = NAND(EN, D), gn = NAND(EN, DB) (PMOS switches); gpx = EN and D, gnx = EN and DB (NMOS switches)
XGPPA gp EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPPB gp D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPNA gp EN gpm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPNB gpm D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGNPA gn EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGNPB gn DB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGNNA gn EN gnm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGNNB gnm DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPIP gpx gp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPIN gpx gp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGNIP gnx gn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGNIN gnx gn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- PATH 1: 2 I1 (about 20 uA) into integrator 1's summing nodes, steered as dac1 ----
* own mirror from the bias's IBC (Iref/5, 1 uA), so that the boost's switching leaves dac1's gate line
* alone; diode w 4 l 2 (ota1's PMOS unit), sources two 40/2 nf=10 (10 units each): ratio 20, its
* accuracy of no account (the loop takes any g near 3)
XM1D IBC IBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1S b1 IBC VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=2 m=2
* switches 8/0.5 nf=2 (dac1's), n-well at b1: D = 1 into O1P
XS1P b1 gp O1P b1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1N b1 gn O1N b1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- PATH 2: 2 I2 step (source and sink of I2 each), steered as dac2 ----
* four of dac2's PMOS units (w 2 l 0.5, 0.25 uA each) on its gate line IB2
XM2S b2 IB2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XS2P b2 gp O2P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2N b2 gn O2N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the sink: one PMOS unit into an NMOS unit diode (dac2's w 1 l 4), four NMOS units
XM2B nb2 IB2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2N0 nb2 nb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2N n2 nb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
* sink switches: out of O2N when D = 1, out of O2P when D = 0
XS2SN O2N gpx n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2SP O2P gnx n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- PATH 3: 2 I3 across R3, steered as dac3 ----
XM3S b3 IB3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XS3P b3 gp O3P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3N b3 gn O3N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends dacb

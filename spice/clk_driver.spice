.subckt clk_driver VDD VSS CLK EN OV PG VREG PA PB

* CLOCK INPUT AND GATING ON VDD
XCLKIN CLK CLKB VDD VSS clk_driver_inverter wn=1 wp=2
XCLKBUF CLKB CLKD VDD VSS clk_driver_inverter wn=1 wp=2
XOVIN OV OVB VDD VSS clk_driver_inverter wn=1 wp=2
XGATE CLKD EN OVB RUNB VDD VSS clk_driver_nand3 wn=3 wp=2
XRUN RUNB RUN VDD VSS clk_driver_inverter wn=1 wp=2

* PHASE SPLIT ON VREG
* Each phase enters VREG through its own inverter, so both see the same VREG-domain delay.
* The cross-coupled pair is weaker than the inverters and pulls the two crossings together.
XPHASEA RUNB PHASE VREG VSS clk_driver_inverter wn=2 wp=4
XPHASEB RUN PHASEB VREG VSS clk_driver_inverter wn=2 wp=4
XLOCKA PHASE PHASEB VREG VSS clk_driver_inverter wn=0.5 wp=1
XLOCKB PHASEB PHASE VREG VSS clk_driver_inverter wn=0.5 wp=1

* BREAK-BEFORE-MAKE DRIVER FOR PA
* The PMOS gate falls only after the NMOS gate is low, and the NMOS gate rises only after the PMOS gate is high.
XNORA PHASEB GATENA NORA VREG VSS clk_driver_nor2 wn=2 wp=8
XGPA NORA GATEPA VREG VSS clk_driver_inverter wn=3 wp=6
XNANDA PHASEB GATEPA NANDA VREG VSS clk_driver_nand2 wn=4 wp=4
XGNA NANDA GATENA VREG VSS clk_driver_inverter wn=2 wp=4
XMPA PA GATEPA VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNA PA GATENA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* BREAK-BEFORE-MAKE DRIVER FOR PB
XNORB PHASE GATENB NORB VREG VSS clk_driver_nor2 wn=2 wp=8
XGPB NORB GATEPB VREG VSS clk_driver_inverter wn=3 wp=6
XNANDB PHASE GATEPB NANDB VREG VSS clk_driver_nand2 wn=4 wp=4
XGNB NANDB GATENB VREG VSS clk_driver_inverter wn=2 wp=4
XMPB PB GATEPB VREG VREG sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNB PB GATENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PASS DEVICE
XPASS1 VREG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPASS2 VREG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPASS3 VREG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPASS4 VREG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VREG DECOUPLING
* 30 pF holds the dip from one plate edge to about 0.1 V and is part of the VREG pole of the loop.
* 24 units of 25 um, because the kit's generator draws at most 30 um a side.
XDEC1 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC2 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC3 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC4 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC5 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC6 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC7 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC8 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC9 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC10 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC11 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC12 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC13 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC14 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC15 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC16 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC17 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC18 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC19 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC20 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC21 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC22 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC23 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XDEC24 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* DEEP N-WELL
* Every NMOS of this block has its p-well on VSS inside one DNW tied to VDD. The extracted layout carries
* the DNW's area capacitance; the junction diodes are left out, as Magic does not extract them.

.ends clk_driver

.subckt clk_driver_inverter in out supply vss wn=1 wp=2
XMP out in supply supply sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends clk_driver_inverter

.subckt clk_driver_nand2 a b out supply vss wn=2 wp=2
XMPA out a supply supply sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB out b supply supply sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA out a mid vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends clk_driver_nand2

.subckt clk_driver_nor2 a b out supply vss wn=1 wp=4
XMPA mid a supply supply sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB out b mid supply sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA out a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB out b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends clk_driver_nor2

.subckt clk_driver_nand3 a b c out supply vss wn=3 wp=2
XMPA out a supply supply sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB out b supply supply sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC out c supply supply sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA out a mid1 vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid1 b mid2 vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC mid2 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends clk_driver_nand3

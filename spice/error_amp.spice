.subckt error_amp VDD VSS EN CLK VREF FB OVTAP PG OV

* ENABLE
XENINV EN ENB VDD VSS error_amp_inverter wn=0.42 wp=0.84 l=0.5

* CONSTANT-GM BIAS
* XMB1 carries the bias current IB, about 1 uA at tt.
* XMB1 and XMB3 are each nine w=2 l=4 units, three rows of three in series, for the W/L and unit
* length of one such device at nine times its area. They set the ratio of the boost's sinks to its
* tail, and as single devices gave most of the boost threshold's spread.
XMB11 NB NB B1MID1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB12 NB NB B1MID1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB13 NB NB B1MID1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB14 B1MID1 NB B1MID2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB15 B1MID1 NB B1MID2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB16 B1MID1 NB B1MID2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB17 B1MID2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB18 B1MID2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB19 B1MID2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 VBP NB RB VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB31 NB VBP B3MID1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB32 NB VBP B3MID1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB33 NB VBP B3MID1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB34 B3MID1 VBP B3MID2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB35 B3MID1 VBP B3MID2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB36 B3MID1 VBP B3MID2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB37 B3MID2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB38 B3MID2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB39 B3MID2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB RB VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=12

* BIAS OFF WITH EN LOW
XMOFFP VBP EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOFFN NB ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIAS START-UP
* KICK is pulled up by a long PMOS stack (a few hundred nA) and pulled down once IB flows.
* XMSD is w=8. At w=2 the stack out-pulled it at ff, 3.6 V, -40 C, and KICK relaxed at about 1 MHz,
* kicking VBP through XMST and the output through the loop.
XMSU1 KICK1 ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU2 KICK2 ENB KICK1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU3 KICK ENB KICK2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSD KICK NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSOFF KICK ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMST VBP KICK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIAS VALID AND POWER-UP HOLD
* BIASOK is held low by XROK until a copy of IB lifts it, so the hold needs no bias of its own.
* HOLD also rises while CLKOK or EN is low. EN enters here so that the pass device is off within a
* gate delay of EN falling, not once BIASOK has decayed.
XMOK BIASOK VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XROK BIASOK VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=675
XHOLDNAND BIASOK CLKOK EN HOLD VDD VSS error_amp_nand3 wn=0.42 wp=0.42 l=2

* CLOCK WATCH
* Each phase of CLK empties its own 0.2 pF, which a 0.2 uA copy of IB refills in about 1.5 us.
* A stopped clock, high or low, raises the hold, so the loop restarts from the preset and the
* soft start instead of winding up while the pump is idle.
XCLKINV CLK CLKB VDD VSS error_amp_inverter wn=0.42 wp=0.84 l=0.5
XMWATCHA IDLEA VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMWATCHB IDLEB VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRESETA IDLEA CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRESETB IDLEB CLKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCIDLEA IDLEA VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIDLEB IDLEB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCLKOK IDLEA IDLEB CLKOK VDD VSS error_amp_nor2 wn=0.42 wp=1 l=0.5

* PRESET TIMER
* About 2 us from the end of the hold: 0.2 uA into 0.66 pF up to the inverter threshold.
XMTMR TMR VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTRST TMR HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCTMR TMR VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XPREINV TMR PRESETS VDD VSS error_amp_inverter wn=0.42 wp=0.42 l=2
XPREB PRESETS PRESETB VDD VSS error_amp_inverter wn=0.42 wp=0.84 l=0.5
XPREBUF PRESETB PRESET VDD VSS error_amp_inverter wn=0.42 wp=0.84 l=0.5

* PASS GATE RELEASE
* The hold resets TMR, so PRESET covers the hold as well. While it is high the pass gate PG is
* parked at VDD and cut from the output stage's node PGI, and OV stops the clocks, so VREG keeps on
* its 30 pF the level that the loop last set. The pump restarts only once PGI has been preset, with
* the loop closed, since clocks running through the preset would pump an output that is still
* charged open loop from the replica's level.
XMHOLD PG PRESETB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRELN PG PRESETB PGI VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRELP PG PRESET PGI VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PG sits within 1 V of VDD at fast_hot, where XMRELN barely conducts

* SOFT START
* SS follows FB during the preset, then charges towards VREF with a 2.5 us time constant.
* VREF is disconnected during the preset so that it never feeds the divider.
XMSSREF VREF PRESETB SSR VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRSS SSR SS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=174
XCSS1 SS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=15.93 ; two units for 31 by 31, the generator's limit being 30 um
XCSS2 SS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=15.93
XMSSFB SS PRESET FB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INPUT STAGE
* An undegenerated pair of long single devices in moderate inversion, about 0.9 uS at 0.3 uA of tail.
* Tail and mirror current mismatch then add no offset beyond the mirror's own threshold spread. A
* pair of two devices in series each side matched better, but its middle node floated while VDD
* rose and the run took it to -5.6 V.
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1_1 D1 SS TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one of two units in a common-centroid row
XM1_2 D1 SS TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_1 V1 FB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_2 V1 FB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3A M3S D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3B D1 D1 M3S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4A M4S D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4B V1 D1 M4S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SLEW BOOST
* A second pair senses FB - SS. Each side's current beyond what XMTHU or XMTHD sinks is mirrored twice
* into V1, from about 65 mV of error at tt and 55 mV at ff, -40 C, 3.6 V. The boost enters ahead of
* XRZ so it sees the same zero as the input stage: fed into CZ it bypassed the zero and the loop
* limit-cycled at 240 kHz.
* The threshold rests on the pair's offset and on the ratio of the sinks to the tail XMAT, which passes
* through XMB1 and XMB3. Each of these is split into units, so the threshold's sigma is 5 to 7.5 mV,
* under an eighth of its mean. The mirrors add under 0.5 mV and stay single devices.
* The mirrors are two times, not four: held on at four times, the boost raised the loop's crossover
* to 2.3 MHz and left 2.6 dB of gain at 2.95 MHz at slow_cold.
XMAT1 ATAIL VBP ATMID1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAT2 ATAIL VBP ATMID1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAT3 ATAIL VBP ATMID1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAT4 ATMID1 VBP ATMID2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAT5 ATMID1 VBP ATMID2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAT6 ATMID1 VBP ATMID2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAT7 ATMID2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAT8 ATMID2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAT9 ATMID2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAS1 UPX SS ATAIL ATAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAS2 UPX SS ATAIL ATAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAS3 UPX SS ATAIL ATAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAS4 UPX SS ATAIL ATAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAF1 DNX FB ATAIL ATAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAF2 DNX FB ATAIL ATAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAF3 DNX FB ATAIL ATAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAF4 DNX FB ATAIL ATAIL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTHU1 UPX NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=17.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMTHU2 UPX NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=17.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMTHU3 UPX NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=17.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMTHU4 UPX NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=17.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMTHD1 DNX NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=17.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMTHD2 DNX NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=17.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMTHD3 DNX NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=17.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMTHD4 DNX NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=17.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMDU UPX UPX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDD DNX DNX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUZ V1 UPX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDM DNM DNX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDD2 DNM DNM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDZ V1 DNM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT STAGE
* XM6L limits the pull-down to about 8 uA, so the clamp never fights more than that.
* XM7 is w=6, not 4. With V1 pulled low its current times XRZ then exceeds CZ's lead over V1, so CZ
* rises with PGI and PGI leaves the clamp at several V/us. At w=4 PGI rose at XM7's current over XCC,
* 0.45 V/us at ss, -40 C, 3.0 V with high resistance.
XM6 PGI V1 S6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6L S6 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7 PGI VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* MILLER COMPENSATION
* XRZ (1.26 Mohm) and XCC (1.9 pF) put the zero near 56 kHz. With 3.9 pF the zero sat at 28 kHz and
* the output crept back 29 mV over the 10 us after a load step at tt.
XRZ V1 CZ VSS sky130_fd_pr__res_xhigh_po w=0.35 l=220
XCC1 CZ PGI sky130_fd_pr__cap_mim_m3_1 w=30 l=15.92 ; two units for 30 by 32, the generator's limit being 30 um
XCC2 CZ PGI sky130_fd_pr__cap_mim_m3_1 w=30 l=15.92

* OUTPUT CLAMP
* The follower XMCL stops PGI near VCLS, the lowest pass gate that slow_cold needs.
* VCLS adds a gate-source drop to IB times XRCL, so it stays near 1.5 V over temperature.
XMCP VCLG VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCR VCLG VCLG VCLS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCD VCLS VCLS VCLR VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCL VCLR VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=80
XMCL VDD VCLG PGI VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PGI PRESET
* During the preset PGI is tied to the replica finger and V1 to a copy of the output stage,
* so the Miller capacitor is left charged for PGI at the replica level. The copy of the output stage is
* enabled by TMR itself, so it stays on until XMV1 has opened.
XMREP PRE PRE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMREPEN PRE PRESET PREN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREPI PREN NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPGN PGI PRESET PRE VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPGP PGI PRESETB PRE VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG6EN PG6 TMR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG6P VG6 VBP PG6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; copy of XM7
XMG6 VG6 VG6 SG6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG6L SG6 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMV1 V1 PRESET VG6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* XRZ and XCC take 5 us to settle, longer than the preset, so CZ is tied to VG6 as well. Left
* on XRZ alone, CZ started 0.9 V low and its recovery was the 5 us tail of every start-up.
XMCZ CZ PRESET VG6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OVERVOLTAGE COMPARATOR
XMCT CS VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1_1 CD1 VREF CS CS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one of two units in a common-centroid row
XMC1_2 CD1 VREF CS CS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2_1 CO1 OVTAP CS CS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2_2 CO1 OVTAP CS CS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 CD1 CD1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC4 CO1 CD1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC6 CO2 CO1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC7 CO2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OV OUTPUT
XOVNOR CO2 HOLD PRESET OVB VDD VSS error_amp_nor3 wn=0.42 wp=1 l=0.5
XOVINV OVB OV VDD VSS error_amp_inverter wn=1 wp=2 l=0.5

* DEEP N-WELL
* One DNW holds every NMOS of the block, p-well on VSS, DNW tied to VDD. Its junction diodes are left
* out since Magic extracts no pw2dn and no ps2dn outside the photodiode layer; the extracted netlist
* carries the DNW's area capacitance and the wiring.

.ends error_amp

.subckt error_amp_inverter IN OUT VDD VSS wn=0.42 wp=0.84 l=0.5
XMN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends error_amp_inverter

.subckt error_amp_nor2 A B OUT VDD VSS wn=0.42 wp=1 l=0.5
XMNA OUT A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB OUT B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA MID A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB OUT B MID VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends error_amp_nor2

.subckt error_amp_nand3 A B C OUT VDD VSS wn=0.42 wp=0.42 l=0.5
XMNA OUT A MID1 VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB MID1 B MID2 VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC MID2 C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA OUT A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB OUT B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC OUT C VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends error_amp_nand3

.subckt error_amp_nor3 A B C OUT VDD VSS wn=0.42 wp=1 l=0.5
XMNA OUT A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB OUT B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC OUT C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA MID1 A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB MID2 B MID1 VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC OUT C MID2 VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends error_amp_nor3

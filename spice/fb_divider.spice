.subckt fb_divider VDD VSS VOUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FB OVTAP VMID

* UPPER LEG
* Segments of about 0.56 Mohm keep each one short enough to lay out in a column and put the
* two MIM of the upper leg under 2.6 V each at 10.3 V.
XRTOP1 VOUT TOP1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=76.65
XRTOP2 TOP1 TOP2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=76.65
XRTOP3 TOP2 TOP3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=76.65
XRTOP4 TOP3 VQ VSS sky130_fd_pr__res_xhigh_po w=0.35 l=76.65
XRTOP5 VQ TOP5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=76.65
XRTOP6 TOP5 TOP6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=76.65
XRTOP7 TOP6 TOP7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=76.65
XRTOP8 TOP7 VMID VSS sky130_fd_pr__res_xhigh_po w=0.35 l=76.65

* MIDDLE LEG
XRMID1 VMID MID1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=73.19
XRMID2 MID1 MID2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=73.19
XRMID3 MID2 MID3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=73.19
XRMID4 MID3 MID4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=73.19
XRMID5 MID4 MID5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=73.19
XRMID6 MID5 TAP0 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=73.19

* TRIM TAPS
* 31 equal units of 3.9 kohm put code 16 at 1.200 Mohm of 9 Mohm and span 8.55 to 9.46 V.
* The wider poly matches well enough to keep the codes monotonic.
XRU31 TAP31 TAP30 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU30 TAP30 TAP29 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU29 TAP29 TAP28 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU28 TAP28 TAP27 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU27 TAP27 TAP26 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU26 TAP26 TAP25 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU25 TAP25 TAP24 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU24 TAP24 TAP23 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU23 TAP23 TAP22 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU22 TAP22 TAP21 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU21 TAP21 TAP20 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU20 TAP20 TAP19 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU19 TAP19 TAP18 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU18 TAP18 TAP17 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU17 TAP17 TAP16 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU16 TAP16 TAP15 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU15 TAP15 TAP14 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU14 TAP14 TAP13 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU13 TAP13 TAP12 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU12 TAP12 TAP11 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU11 TAP11 TAP10 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU10 TAP10 TAP9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU9 TAP9 TAP8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU8 TAP8 TAP7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU7 TAP7 TAP6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU6 TAP6 TAP5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU5 TAP5 TAP4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU4 TAP4 TAP3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU3 TAP3 TAP2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU2 TAP2 TAP1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635
XRU1 TAP1 TAP0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2.635

* OVERVOLTAGE TAP AND LOWER LEG
* OVTAP reaches VREF at 9.9 V.
XROV TAP31 OVTAP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.89
XRBOT1 OVTAP BOT1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=73.98
XRBOT2 BOT1 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=73.98

* COMPENSATION
* Each capacitor is inversely proportional to the resistance it spans, so the divider is flat
* and adds no pole or zero to the loop. The loop's zero is in the amplifier. The sides are set on
* the block bench to take in the wire loads and the tree, which made FB 1.2 dB low from 1 kHz to 1 MHz.
* This ladder is also the decoupling of VMID (2 pF) against ELEC edges.
XCTOP VOUT VQ sky130_fd_pr__cap_mim_m3_1 w=32.6 l=32.6
XCUPPER VQ VMID sky130_fd_pr__cap_mim_m3_1 w=32.6 l=32.6
XCMID VMID TAP16 sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2
XCBOT TAP16 VSS sky130_fd_pr__cap_mim_m3_1 w=40.3 l=40.3

* FB FILTER
* With the tree's resistance this puts the FB pole near 4 MHz, above the loop and below the clock.
XCFB FB VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* CODE BUFFERS
XINV0A TRIM0 TRIM0B VDD VSS fb_divider_inverter
XINV0B TRIM0B TRIM0T VDD VSS fb_divider_inverter
XINV1A TRIM1 TRIM1B VDD VSS fb_divider_inverter
XINV1B TRIM1B TRIM1T VDD VSS fb_divider_inverter
XINV2A TRIM2 TRIM2B VDD VSS fb_divider_inverter
XINV2B TRIM2B TRIM2T VDD VSS fb_divider_inverter
XINV3A TRIM3 TRIM3B VDD VSS fb_divider_inverter
XINV3B TRIM3B TRIM3T VDD VSS fb_divider_inverter
XINV4A TRIM4 TRIM4B VDD VSS fb_divider_inverter
XINV4B TRIM4B TRIM4T VDD VSS fb_divider_inverter

* TAP TREE
XL1M0 TAP0 TAP1 L1N0 TRIM0T TRIM0B VSS fb_divider_mux2
XL1M1 TAP2 TAP3 L1N1 TRIM0T TRIM0B VSS fb_divider_mux2
XL1M2 TAP4 TAP5 L1N2 TRIM0T TRIM0B VSS fb_divider_mux2
XL1M3 TAP6 TAP7 L1N3 TRIM0T TRIM0B VSS fb_divider_mux2
XL1M4 TAP8 TAP9 L1N4 TRIM0T TRIM0B VSS fb_divider_mux2
XL1M5 TAP10 TAP11 L1N5 TRIM0T TRIM0B VSS fb_divider_mux2
XL1M6 TAP12 TAP13 L1N6 TRIM0T TRIM0B VSS fb_divider_mux2
XL1M7 TAP14 TAP15 L1N7 TRIM0T TRIM0B VSS fb_divider_mux2
XL1M8 TAP16 TAP17 L1N8 TRIM0T TRIM0B VSS fb_divider_mux2
XL1M9 TAP18 TAP19 L1N9 TRIM0T TRIM0B VSS fb_divider_mux2
XL1M10 TAP20 TAP21 L1N10 TRIM0T TRIM0B VSS fb_divider_mux2
XL1M11 TAP22 TAP23 L1N11 TRIM0T TRIM0B VSS fb_divider_mux2
XL1M12 TAP24 TAP25 L1N12 TRIM0T TRIM0B VSS fb_divider_mux2
XL1M13 TAP26 TAP27 L1N13 TRIM0T TRIM0B VSS fb_divider_mux2
XL1M14 TAP28 TAP29 L1N14 TRIM0T TRIM0B VSS fb_divider_mux2
XL1M15 TAP30 TAP31 L1N15 TRIM0T TRIM0B VSS fb_divider_mux2
XL2M0 L1N0 L1N1 L2N0 TRIM1T TRIM1B VSS fb_divider_mux2
XL2M1 L1N2 L1N3 L2N1 TRIM1T TRIM1B VSS fb_divider_mux2
XL2M2 L1N4 L1N5 L2N2 TRIM1T TRIM1B VSS fb_divider_mux2
XL2M3 L1N6 L1N7 L2N3 TRIM1T TRIM1B VSS fb_divider_mux2
XL2M4 L1N8 L1N9 L2N4 TRIM1T TRIM1B VSS fb_divider_mux2
XL2M5 L1N10 L1N11 L2N5 TRIM1T TRIM1B VSS fb_divider_mux2
XL2M6 L1N12 L1N13 L2N6 TRIM1T TRIM1B VSS fb_divider_mux2
XL2M7 L1N14 L1N15 L2N7 TRIM1T TRIM1B VSS fb_divider_mux2
XL3M0 L2N0 L2N1 L3N0 TRIM2T TRIM2B VSS fb_divider_mux2
XL3M1 L2N2 L2N3 L3N1 TRIM2T TRIM2B VSS fb_divider_mux2
XL3M2 L2N4 L2N5 L3N2 TRIM2T TRIM2B VSS fb_divider_mux2
XL3M3 L2N6 L2N7 L3N3 TRIM2T TRIM2B VSS fb_divider_mux2
XL4M0 L3N0 L3N1 L4N0 TRIM3T TRIM3B VSS fb_divider_mux2
XL4M1 L3N2 L3N3 L4N1 TRIM3T TRIM3B VSS fb_divider_mux2
XL5M0 L4N0 L4N1 FB TRIM4T TRIM4B VSS fb_divider_mux2

* WIRE LOADS
* Estimated routing and metal3 plate capacitance until the layout is extracted.
CWIREVQ VQ VSS 15f
CWIREVMID VMID VSS 30f
CWIRETAP TAP16 VSS 25f
CWIREFB FB VSS 20f
CWIREOV OVTAP VSS 10f

* DEEP N-WELL
* Every NMOS of this block has its p-well on VSS inside one DNW tied to VDD.
XDPW VSS VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=400 perim=80
XDSUB VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=600 perim=100

.ends fb_divider

.subckt fb_divider_mux2 IN0 IN1 OUT SEL SELB VSS
XM0 OUT SELB IN0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1 OUT SEL IN1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fb_divider_mux2

.subckt fb_divider_inverter IN OUT VDD VSS
XMN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends fb_divider_inverter

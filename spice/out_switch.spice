.subckt out_switch VDD VSS SEL VOUT VMID ELEC

* SEL BUFFERS
XMINVP SELB SEL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINVN SELB SEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBUFP SELBUF SELB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBUFN SELBUF SELB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DISCHARGE SWITCH DRIVER
* The long PMOS delays the discharge switch by about 20 ns after SEL falls, so the level shifter
* has turned the PMOS stack off first and VOUT is not shorted through both stacks.
XMDRVP NGATE SELBUF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDRVN NGATE SELBUF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE GATE, HIGHER OF VMID AND VDD
* XCCASC only bridges the hand-over near VMID = VDD. At 0.8 pF it loaded VMID while VOUT rose,
* so the divider lagged by 0.3 V and the overvoltage comparator tripped late.
XMSELMID NCASC VDD VMID NCASC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSELVDD NCASC VMID VDD NCASC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCCASC NCASC VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* LEVEL SHIFTER
XMLSP1 PGATE PGATEB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLSP2 PGATEB PGATE VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLSPC1 LSMID1 VMID PGATE VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLSPC2 LSMID2 VMID PGATEB VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLSNC1 LSMID1 NCASC LSLOW1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLSNC2 LSMID2 NCASC LSLOW2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLSN1 LSLOW1 SELBUF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLSN2 LSLOW2 SELB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT STACK
XMPSW PSTACK PGATE VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPCAS ELEC VMID PSTACK VOUT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNCAS ELEC NCASC NSTACK VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNSW NSTACK NGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DEEP N-WELL
XDPW VSS VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=300 perim=70
XDSUB VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=450 perim=85

* WIRE LOADS
CWIREVOUT VOUT VSS 20f
CWIREELEC ELEC VSS 20f

.ends out_switch

.subckt cp_stage IN OUT PA PB VSS

* PUMP CAPACITORS
* The metal3 plate (c1) faces the driven plate line, so its substrate parasitic loads the driver, not the flying node.
XC1 F1 PA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2 F2 PB sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* PLATE PARASITICS
* Estimated wire load: metal3 plate to substrate, 2500 um2 at 12 aF/um2 plus 200 um edge at 41 aF/um.
CPLATE1 PA VSS 38f
CPLATE2 PB VSS 38f

* NMOS SWITCHES
* The p-well sits on IN, so the switch sees no body effect when it conducts.
XMN1 F1 F2 IN IN sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2 F2 F1 IN IN sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS SWITCHES
* Twice the NMOS width because the hole mobility is lower; about 1.5 kohm at 1.9 V gate drive and ff, 125 C.
XMP1 F1 F2 OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 F2 F1 OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DEEP N-WELL
* One DNW holds the NMOS pair and merges with the PMOS n-well, tied to OUT, so the p-well junction
* is reverse biased by one plate swing and the DNW sits at most at VOUT above the substrate.
* The kit's combined pw2dn model scales its series resistance to about 3e-12 ohm, which stalls the
* transient on a floating anode, so the p-well junction is an estimated load: 120 um2 and 44 um at
* about 2 V reverse bias. The PMOS n-well junction to a low flying node sees the same OUT - IN.
CJPW IN OUT 35f
XDSUB VSS OUT sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80

* FLYING-NODE WIRING
* Estimated wire load from the capacitor top plates to the switches.
CWIRE1 F1 VSS 40f
CWIRE2 F2 VSS 40f

.ends cp_stage

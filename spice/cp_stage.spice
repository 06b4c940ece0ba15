.subckt cp_stage IN OUT PA PB VSS

* PUMP CAPACITORS
* The metal3 plate (c1) faces the driven plate line, so its substrate parasitic loads the driver, not the flying node.
* Each 5 pF capacitor is four 25 um units, because the kit's generator draws at most 30 um a side.
XC1A F1 PA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1B F1 PA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1C F1 PA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1D F1 PA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2A F2 PB sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2B F2 PB sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2C F2 PB sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2D F2 PB sky130_fd_pr__cap_mim_m3_1 w=25 l=25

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
* Wire and plate loads come from the extracted layout, with the DNW's area capacitance to the substrate.
* Magic extracts no pw2dn diode and no ps2dn outside the photodiode layer, so the junction diodes and the
* p-well junction estimate are left out to let LVS match. VSS is only the stage's substrate guard ring.

.ends cp_stage

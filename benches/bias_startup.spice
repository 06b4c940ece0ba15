Alfhiv bias start-up on a slow supply ramp with no clock
.param code=16
* The default solver: with the KLU that the other benches use, this 540 us ramp at fast_hot ran for
* 16 minutes without finishing, where the default solver takes seconds.
.option sparse
.include macro.spice
.include ../spice/alfhiv.spice

* VDD rises over 500 us with EN tied to it and CLK held low.
vsup vsupply 0 pwl(0 0 500u {vdd})
vclk clksource 0 0
ven ensource vsupply 0
vsel selsource 0 0
rload vout 0 900k

* BIAS COPY
* Devices of an extracted block are renumbered, so XMB1 can't be probed by name. A copy of it in the
* bench, nine units in three rows of three in series as XMB1 is drawn, with its gate on NB and its drain
* held at NB's voltage, carries IB.
xcopy1 copydrain xdut.xamp.nb copymid1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy2 copydrain xdut.xamp.nb copymid1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy3 copydrain xdut.xamp.nb copymid1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy4 copymid1 xdut.xamp.nb copymid2 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy5 copymid1 xdut.xamp.nb copymid2 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy6 copymid1 xdut.xamp.nb copymid2 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy7 copymid2 xdut.xamp.nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy8 copymid2 xdut.xamp.nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy9 copymid2 xdut.xamp.nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ecopy copyforce 0 xdut.xamp.nb 0 1
vcopy copyforce copydrain 0

.control
set num_threads=1
save v(vsupply) v(xdut.xamp.nb) v(xdut.xamp.biasok) i(vcopy)
tran 0.1u 540u 0 0.5u uic
let ibias = i(vcopy)
let ibias_average = -1
meas tran ibias_average avg ibias from=520u to=540u
let ibias_ua = ibias_average*1e6
let biasok_v = -1
meas tran biasok_v find v(xdut.xamp.biasok) at=540u
print ibias_ua biasok_v
.endc
.end

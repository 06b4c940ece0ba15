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

.control
set num_threads=1
* IB is the sum of the top row of XMB1's nine units.
save v(vsupply) v(xdut.xamp.nb) v(xdut.xamp.biasok) @m.xdut.xamp.xmb11.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xamp.xmb12.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xamp.xmb13.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.1u 540u 0 0.5u uic
let ibias = @m.xdut.xamp.xmb11.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xamp.xmb12.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xamp.xmb13.msky130_fd_pr__nfet_g5v0d10v5[id]
let ibias_average = -1
meas tran ibias_average avg ibias from=520u to=540u
let ibias_ua = ibias_average*1e6
let biasok_v = -1
meas tran biasok_v find v(xdut.xamp.biasok) at=540u
print ibias_ua biasok_v
.endc
.end

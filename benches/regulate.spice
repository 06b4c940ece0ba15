Alfhiv regulation at code 16 and 10 uA
* The clocked closed loop stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear
.param code=16
.include macro.spice
vsup vsupply 0 {vdd}
.include ../spice/alfhiv.spice

vclk clksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
ven ensource 0 {vdd}
vsel selsource 0 0
rload vout 0 900k

* near the operating point
* PG starts a fixed drop below VDD, so a 3.6 V corner doesn't start on the overvoltage limit.
.ic v(vout)=9.0 v(xdut.xpump.n2)=7.09 v(xdut.xpump.n1)=5.19 v(xdut.vreg)=2.05 v(xdut.pg)={vdd-1.09} v(xdut.xamp.v1)=0.94 v(xdut.xamp.cz)=0.94 v(xdut.xamp.idlea)=0 v(xdut.xamp.idleb)=0

.control
set num_threads=1
save v(vout) v(vsupply) i(vsup) v(xdut.xamp.hold) v(xdut.xamp.preset)
tran 0.2n 40u 0 1n
let vout = v(vout)
let vsupply = v(vsupply)
let vdd_level = v(vsupply)
let hold = v(xdut.xamp.hold)
let preset = v(xdut.xamp.preset)
let idd = -i(vsup)
let iload = v(vout)/900e3
set filetype=binary
write regulate.raw vout vsupply idd iload vdd_level hold preset
.endc
.end

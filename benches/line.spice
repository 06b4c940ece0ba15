Alfhiv line regulation at code 16 and 10 uA, supply slowly to 3.0 V and then to 3.6 V
* The clocked closed loop stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear
.param code=16
.include macro.spice
.include ../spice/alfhiv.spice

* SUPPLY RANGE
* The pump only sources charge and the output follows VDD one for one, so a fast supply edge leaves
* the output hundreds of millivolts off for over 10 us. The supply moves at 0.05 V/us instead, and
* each level is held 8 us.
vsup vsupply 0 pwl(0 {vdd} 2u {vdd} 8u 3.0 16u 3.0 28u 3.6)

vclk clksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
ven ensource 0 {vdd}
vsel selsource 0 0
rload vout 0 900k

* SETTLED START
.include ../tests/cases/settled_start.spice
.ic v(xdut.xamp.idlea)=0 v(xdut.xamp.idleb)=0

.control
set num_threads=1
save v(vout) v(vsupply) v(xdut.xamp.hold) v(xdut.xamp.preset)
tran 0.2n 36u 0 5n
let vout = v(vout)
let vsupply = v(vsupply)
let vdd_level = v(vsupply)
let hold = v(xdut.xamp.hold)
let preset = v(xdut.xamp.preset)
let low_from = time*0 + 14e-6
let low_to = time*0 + 16e-6
let high_from = time*0 + 34e-6
let high_to = time*0 + 36e-6
set filetype=binary
write line.raw vout vsupply vdd_level hold preset low_from low_to high_from high_to
.endc
.end

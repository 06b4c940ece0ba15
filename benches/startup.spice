Alfhiv start-up from enable at code 16 and 10 uA
* The clocked closed loop stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear
.param code=16
.include macro.spice
vsup vsupply 0 {vdd}
.include ../spice/alfhiv.spice

vclk clksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
ven ensource 0 pwl(0 0 2u 0 2.001u {vdd})
vsel selsource 0 0
rload vout 0 900k

.control
set num_threads=1
save v(vout) v(en) v(vsupply)
tran 0.2n 60u 0 5n
let vout = v(vout)
let en = v(en)
let vdd_level = v(vsupply)
set filetype=binary
write startup.raw vout en vdd_level
.endc
.end

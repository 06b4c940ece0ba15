Alfhiv load step from 1 to 10 uA and back at code 16
* The clocked closed loop stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear
.param code=16
.include macro.spice
vsup vsupply 0 {vdd}
.include ../spice/alfhiv.spice

vclk clksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
ven ensource 0 {vdd}
vsel selsource 0 0

* LOAD, 1 uA standing and a 9 uA step
rload vout 0 9Meg
istep vout 0 pwl(0 0 20u 0 20.001u 9u 40u 9u 40.001u 0)

* NEAR THE OPERATING POINT
* PG starts a fixed drop below VDD, so a 3.6 V corner doesn't start on the overvoltage limit. The
* settled states are taken at 10 uA and start this 1 uA run with a tail of about 30 mV.
.ic v(vout)=9.0 v(xdut.xpump.n2)=7.09 v(xdut.xpump.n1)=5.19 v(xdut.vreg)=1.95 v(xdut.pg)={vdd-1.05} v(xdut.xamp.v1)=0.94 v(xdut.xamp.cz)=0.94 v(xdut.xamp.idlea)=0 v(xdut.xamp.idleb)=0

.control
set num_threads=1
save v(vout) v(vsupply) v(xdut.xamp.hold) v(xdut.xamp.preset)
tran 0.2n 60u 0 5n
let vout = v(vout)
let vdd_level = v(vsupply)
let hold = v(xdut.xamp.hold)
let preset = v(xdut.xamp.preset)
let step_up = time*0 + 20.0005e-6
let step_down = time*0 + 40.0005e-6
set filetype=binary
write loadstep.raw vout step_up step_down vdd_level hold preset
.endc
.end

Alfhiv electrode charge and discharge at 9 V, then discharge with the pump off
* The clocked closed loop stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear
.param code=16
.include macro.spice
vsup vsupply 0 {vdd}
.include ../spice/alfhiv.spice

* CLK stops 1 us after EN falls. The decay of VOUT needs no clock edges, and with them it cost half
* of the run.
vclk clksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n 210)
rload vout 0 900k

* SEL up at 4 us and down at 12 us at 9 V; up again at 16 us, EN low at 20 us, SEL down at 74 us
* The first connection lasts 8 us, so the output's recovery to 0.1% lies inside it.
vsel selsource 0 pwl(0 0 4u 0 4.001u {vdd} 12u {vdd} 12.001u 0 16u 0 16.001u {vdd} 74u {vdd} 74.001u 0)
ven ensource 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)

* The corner's settled state at 10 uA from make settled. The clock watch's nodes start empty.
.include ../tests/cases/settled_start.spice
.ic v(xdut.xamp.idlea)=0 v(xdut.xamp.idleb)=0 v(elec)=0

.control
set num_threads=1
save v(vout) v(elec) v(sel) v(vsupply) v(xdut.xamp.hold) v(xdut.xamp.preset)
tran 0.2n 80u 0 5n
let vout = v(vout)
let elec = v(elec)
let sel = v(sel)
let vdd_level = v(vsupply)
let sel_off = time*0 + 73e-6
let en_off = time*0 + 20e-6
let hold = v(xdut.xamp.hold)
let preset = v(xdut.xamp.preset)
set filetype=binary
write electrode.raw vout elec sel vdd_level sel_off en_off hold preset
.endc
.end

Alfhiv load step from 1 to 10 uA and back at code 16
* The clocked closed loop stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear
.param code=16
.include macro.spice
vsup vsupply 0 {vdd}
.include ../spice/alfhiv.spice

vclk clksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
ven ensource 0 pwl(0 {vdd*settled_found} {settled_enable} {vdd*settled_found} {settled_enable+1n} {vdd})
vsel selsource 0 0

* LOAD, 1 uA standing and a 9 uA step
* The heavy phase lasts 26 us: the loop's slow tail after the step has a time constant of about 3 us
* (fast_hot), so its last 10 us begin five of them after the dip.
rload vout 0 9Meg
istep vout 0 pwl(0 0 {settled_origin+6u} 0 {settled_origin+6.001u} 9u {settled_origin+32u} 9u {settled_origin+32.001u} 0)

* SETTLED AT 1 UA
* The corner's own state from make settled, else a start from EN that ends at settled_origin, where the
* post's time begins.
.param settled_load_ua=1
.include ../tests/cases/settled_light.spice
.ic v(xdut.xamp.idlea)=0 v(xdut.xamp.idleb)=0
.csparam run_stop={settled_origin + 52u}

.control
set num_threads=1
* The state is picked again once settled_temp holds the run's temperature.
alterparam settled_temp=$temp
reset
echo "settled state $&settled_state of tests/cases/settled_light.spice, origin $&settled_origin s"
if settled_found lt 0.5
  echo "note: no settled state for $&settled_supply V, $temp C, VREF $&settled_reference V, $&settled_load uA, vth0 shifts $&settled_nfet and $&settled_pfet V, res_xhigh_po $&settled_sheet ohm/sq, MIM $&settled_area fF/um2 in tests/cases/settled_light.spice, starting from EN"
end
save v(vout) v(vsupply) v(xdut.xamp.hold) v(xdut.xamp.preset)
tran 0.2n $&run_stop 0 5n
let vout = v(vout)
let vdd_level = v(vsupply)
let hold = v(xdut.xamp.hold)
let preset = v(xdut.xamp.preset)
let step_up = time*0 + 6.0005e-6
let step_down = time*0 + 32.0005e-6
set filetype=binary
write loadstep.raw vout step_up step_down vdd_level hold preset
.endc
.end

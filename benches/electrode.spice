Alfhiv electrode charge and discharge at 9 V, then discharge with the pump off
* The clocked closed loop stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear
.param code=16
.include macro.spice
vsup vsupply 0 {vdd}
.include ../spice/alfhiv.spice

* CLK stops 1 us after EN falls. The decay of VOUT needs no clock edges, and with them it cost half
* of the run.
vclk clksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n {210 + floor(settled_origin/100n + 0.5)})
rload vout 0 900k

* SEL up at 4 us and down at 12 us at 9 V; up again at 16 us, EN low at 20 us, SEL down at 74 us, all
* counted from settled_origin. The first connection lasts 8 us, so the output's recovery to 0.1% lies
* inside it.
vsel selsource 0 pwl(0 0 {settled_origin+4u} 0 {settled_origin+4.001u} {vdd} {settled_origin+12u} {vdd} {settled_origin+12.001u} 0
+ {settled_origin+16u} 0 {settled_origin+16.001u} {vdd} {settled_origin+74u} {vdd} {settled_origin+74.001u} 0)
ven ensource 0 pwl(0 {vdd*settled_found} {settled_enable} {vdd*settled_found} {settled_enable+1n} {vdd}
+ {settled_origin+20u} {vdd} {settled_origin+20.001u} 0)

* The corner's own state at 10 uA from make settled, else a start from EN that ends at settled_origin,
* where the post's time begins. The clock watch's nodes start empty.
.param settled_load_ua=10
.include ../tests/cases/settled_start.spice
.ic v(xdut.xamp.idlea)=0 v(xdut.xamp.idleb)=0 v(elec)=0
.csparam run_stop={settled_origin + 80u}

.control
set num_threads=1
* The state is picked again once settled_temp holds the run's temperature.
alterparam settled_temp=$temp
reset
echo "settled state $&settled_state of tests/cases/settled_start.spice, origin $&settled_origin s"
if settled_found lt 0.5
  echo "note: no settled state for $&settled_supply V, $temp C, VREF $&settled_reference V, $&settled_load uA, vth0 shifts $&settled_nfet and $&settled_pfet V, res_xhigh_po $&settled_sheet ohm/sq, MIM $&settled_area fF/um2 in tests/cases/settled_start.spice, starting from EN"
end
save v(vout) v(elec) v(sel) v(vsupply) v(xdut.xamp.hold) v(xdut.xamp.preset)
tran 0.2n $&run_stop 0 5n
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

Alfhiv regulation at code 16 and 10 uA, then a 10 mV VREF step
* The clocked closed loop stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear
.param code=16
.param steptime=12u stoptime={steptime + 16u} vrefstep=10m
.csparam steptime={steptime}
.csparam stoptime={stoptime}
.csparam vrefstep={vrefstep}
.csparam vref_run={vref}
.include macro.spice
vsup vsupply 0 {vdd}
.include ../spice/alfhiv.spice

vclk clksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
ven ensource 0 pwl(0 {vdd*settled_found} {settled_enable} {vdd*settled_found} {settled_enable+1n} {vdd})
vsel selsource 0 0
rload vout 0 900k

* VREF STEP
* A current into VREF steps it through the 10 kohm source once the measuring window has ended.
ivrefstep 0 vref pwl(0 0 {settled_origin + steptime} 0 {settled_origin + steptime + 10n} {vrefstep/1e4})

* SETTLED START
* The corner's own state from make settled, else a start from EN that ends at settled_origin, where the
* post's time begins. The clock watch's nodes start empty, as a running clock leaves them.
.param settled_load_ua=10
.include ../tests/cases/settled_start.spice
.ic v(xdut.xamp.idlea)=0 v(xdut.xamp.idleb)=0
.csparam run_stop={settled_origin + stoptime}

.control
set num_threads=1
* The state is picked again once settled_temp holds the run's temperature.
alterparam settled_temp=$temp
reset
echo "settled state $&settled_state of tests/cases/settled_start.spice, origin $&settled_origin s"
if settled_found lt 0.5
  echo "note: no settled state for $&settled_supply V, $temp C, VREF $&settled_reference V, $&settled_load uA, vth0 shifts $&settled_nfet and $&settled_pfet V, res_xhigh_po $&settled_sheet ohm/sq, MIM $&settled_area fF/um2 in tests/cases/settled_start.spice, starting from EN"
end
save v(vout) v(vsupply) i(vsup) v(xdut.xamp.hold) v(xdut.xamp.preset)
tran 0.2n $&run_stop 0 5n
let vout = v(vout)
let vsupply = v(vsupply)
let vdd_level = v(vsupply)
let hold = v(xdut.xamp.hold)
let preset = v(xdut.xamp.preset)
let idd = -i(vsup)
let iload = v(vout)/900e3
let step_time = time*0 + steptime
let vref_before = time*0 + vref_run
let vref_after = time*0 + vref_run + vrefstep
set filetype=binary
write regulate.raw vout vsupply idd iload vdd_level hold preset step_time vref_before vref_after
.endc
.end

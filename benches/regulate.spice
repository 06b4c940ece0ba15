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
ven ensource 0 {vdd}
vsel selsource 0 0
rload vout 0 900k

* VREF STEP
* A current into VREF steps it through the 10 kohm source once the measuring window has ended.
ivrefstep 0 vref pwl(0 0 {steptime} 0 {steptime + 10n} {vrefstep/1e4})

* SETTLED START
* The corner's state from make settled. The clock watch's nodes start empty, as a running clock leaves them.
.include ../tests/cases/settled_start.spice
.ic v(xdut.xamp.idlea)=0 v(xdut.xamp.idleb)=0
.csparam state_temp={settled_temp}

.control
set num_threads=1
save v(vout) v(vsupply) i(vsup) v(xdut.xamp.hold) v(xdut.xamp.preset)
if abs($temp - state_temp) gt 1
  echo "note: the settled state is for $&state_temp C, so this run starts off its state"
end
tran 0.2n $&stoptime 0 5n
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

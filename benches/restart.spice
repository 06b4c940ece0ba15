Alfhiv restart with the output still charged, at code 16 and 1 uA
* The clocked closed loop stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear
.param code=16
.include macro.spice
vsup vsupply 0 {vdd}
.include ../spice/alfhiv.spice

* EN falls 2 us after the origin and rises again off_us later. At 1 uA the output is still near its
* level when the pump restarts; at 10 uA it falls far enough that the restart is an ordinary start-up.
vclk clksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
ven ensource 0 pwl(0 {vdd*settled_found} {settled_enable} {vdd*settled_found} {settled_enable+1n} {vdd}
+ {settled_origin+2u} {vdd} {settled_origin+2.001u} 0 {settled_origin+2u+off_us*1u} 0 {settled_origin+2.001u+off_us*1u} {vdd})
vsel selsource 0 0
rload vout 0 9Meg

* SETTLED AT 1 UA
* The corner's own state from make settled, else a start from EN that ends at settled_origin, where the
* post's time begins.
.param settled_load_ua=1
.include ../tests/cases/settled_light.spice
.ic v(xdut.xamp.idlea)=0 v(xdut.xamp.idleb)=0
.csparam enable_again={settled_origin + 2e-6 + off_us*1e-6}

.control
set num_threads=1
alterparam settled_temp=$temp
reset
echo "settled state $&settled_state of tests/cases/settled_light.spice, origin $&settled_origin s"
if settled_found lt 0.5
  echo "note: no settled state for $&settled_supply V, $temp C, VREF $&settled_reference V, $&settled_load uA, vth0 shifts $&settled_nfet and $&settled_pfet V, res_xhigh_po $&settled_sheet ohm/sq, MIM $&settled_area fF/um2 in tests/cases/settled_light.spice, starting from EN"
end
save v(vout) v(en) v(vsupply)

* The run stops at the first of 20, 25, and so on to 50 us after EN returns where the means of VOUT over
* its last two 5 us differ by less than 0.5 mV. At fast_hot the loop's slow tail still moved the output
* 1.5 mV in 5 us at 30 us.
let run_end = enable_again + 20e-6
let last_end = enable_again + 50e-6
stop when time > $&run_end
tran 0.2n $&last_end 0 5n
let checking = 1
while checking gt 0
  let window_late = run_end - 5e-6
  let window_early = run_end - 10e-6
  let late_vout = -1
  let early_vout = -1
  meas tran late_vout avg v(vout) from=$&window_late to=$&run_end
  meas tran early_vout avg v(vout) from=$&window_early to=$&window_late
  if (late_vout lt 0) | (early_vout lt 0)
    echo "error: the restart was not measured at $&run_end s"
    quit 1
  end
  if (abs(late_vout - early_vout) lt 0.5e-3) | (run_end gt last_end - 0.1e-6)
    let checking = 0
  else
    delete all
    let run_end = run_end + 5e-6
    if run_end lt last_end - 0.1e-6
      stop when time > $&run_end
    end
    resume
  end
end
delete all
let vout = v(vout)
let en = v(en)
let vdd_level = v(vsupply)
set filetype=binary
write restart.raw vout en vdd_level
.endc
.end

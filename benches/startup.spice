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
* The run stops at the first of 40, 45, 50, 55 and 60 us where the means of VOUT over its last two 5 us
* differ by less than 0.5 mV.
stop when time > 40u
tran 0.2n 60u 0 5n
let run_end = 40e-6
let checking = 1
while checking gt 0
  let window_late = run_end - 5e-6
  let window_early = run_end - 10e-6
  let late_vout = -1
  let early_vout = -1
  meas tran late_vout avg v(vout) from=$&window_late to=$&run_end
  meas tran early_vout avg v(vout) from=$&window_early to=$&window_late
  if (late_vout lt 0) | (early_vout lt 0)
    echo "error: the start-up was not measured at $&run_end s"
    quit 1
  end
  if (abs(late_vout - early_vout) lt 0.5e-3) | (run_end gt 59.9e-6)
    let checking = 0
  else
    delete all
    let run_end = run_end + 5e-6
    if run_end lt 59.9e-6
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
write startup.raw vout en vdd_level
.endc
.end

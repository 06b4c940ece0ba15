Alfhiv line regulation at code 16 and 10 uA, output at 3.0 V and at 3.6 V
* The clocked closed loop stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear
.param code=16
.include macro.spice
vsup vsupply 0 {vdd}
.include ../spice/alfhiv.spice

vclk clksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
ven ensource 0 pwl(0 {vdd*settled_found} {settled_enable} {vdd*settled_found} {settled_enable+1n} {vdd})
vsel selsource 0 0
rload vout 0 900k

* SETTLED STARTS
* The output follows VDD one for one and the loop moves PG slowly, so a supply ramp leaves the output
* hundreds of millivolts off for over 10 us. Each supply end starts instead from a state of its own,
* else from EN, and is read over 6 us from its origin.
.param settled_load_ua=10
.include ../tests/cases/settled_start.spice
.ic v(xdut.xamp.idlea)=0 v(xdut.xamp.idleb)=0

.control
set num_threads=1
save v(vout) v(xdut.xamp.hold) v(xdut.xamp.preset)
let restarts = 0
let levels = vector(2)
let drifts = vector(2)
let index = 0
foreach supply 3.0 3.6
  alterparam vdd=$supply
  alterparam settled_temp=$temp
  reset
  echo "settled state $&settled_state of tests/cases/settled_start.spice, origin $&settled_origin s"
  if settled_found lt 0.5
    echo "note: no settled state for $supply V, $temp C in tests/cases/settled_start.spice, starting from EN"
  end
  let level_from = settled_origin
  let level_early = settled_origin + 2e-6
  let level_late = settled_origin + 4e-6
  let level_end = settled_origin + 6e-6
  tran 0.2n $&level_end 0 5n
  let vout_early = -1
  let vout_late = -1
  let hold_peak = -1
  let preset_peak = -1
  meas tran vout_early avg v(vout) from=$&level_from to=$&level_early
  meas tran vout_late avg v(vout) from=$&level_late to=$&level_end
  meas tran hold_peak max v(xdut.xamp.hold) from=$&level_from to=$&level_end
  meas tran preset_peak max v(xdut.xamp.preset) from=$&level_from to=$&level_end
  if (vout_early lt 0) | (vout_late lt 0) | (hold_peak lt -0.5) | (preset_peak lt -0.5)
    echo "error: the output at $supply V was not measured"
    quit 1
  end
  if (hold_peak gt $supply/2) | (preset_peak gt $supply/2)
    let restarts = restarts + 1
  end
  let levels[index] = vout_late
  let drifts[index] = 1000*(vout_late - vout_early)
  let index = index + 1
end
let vout_low_v = levels[0]
let vout_high_v = levels[1]
let line_regulation_mv = 1000*(levels[1] - levels[0])
let line_drift_mv = drifts[0]
if abs(drifts[1]) gt abs(drifts[0])
  let line_drift_mv = drifts[1]
end
print vout_low_v vout_high_v line_regulation_mv line_drift_mv restarts
.endc
.end

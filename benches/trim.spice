Alfhiv trim at 27 C and 3.3 V to the nearest code, then held at the run's supply and temperature
* The clocked closed loop stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear
.param code=16
.include macro.spice
vsup vsupply 0 {vdd}
.include ../spice/alfhiv.spice
.csparam vdd_run={vdd}

vclk clksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
ven ensource 0 pwl(0 {vdd*trim_found} {trim_enable} {vdd*trim_found} {trim_enable+1n} {vdd})
vsel selsource 0 0
rload vout 0 900k

* RUN TEMPERATURE
* A bench-only probe, read once so the held run returns to the corner's temperature.
btemp temperature 0 v=temper

* START OF EACH RUN
* Both runs start from a settled state of the corner's models at the run's supply and temperature.
* The held one is moved to the output that the chosen code predicts. Each run is preceded by a short
* probe that reads the sample's own V1, and starts with V1 and CZ there, so that a mismatch sample
* starts without a kick on PG. A run with no state of its own starts from EN instead, and its
* windows are counted from trim_origin, where that start ends.
.param trim_load_ua=10
.include ../tests/cases/settled_trim.spice
.csparam trim_mismatch={MC_MM_SWITCH}
.ic v(xdut.xamp.idlea)=0 v(xdut.xamp.idleb)=0

.control
set num_threads=1
op
let run_temp = v(temperature)
set temp_run = "$&run_temp"
set supply_run = "$&vdd_run"

* CODE 16 AT 27 C AND 3.3 V
* Averages are taken over the last 20 clock periods of the run.
save v(vout) v(xdut.xamp.v1) v(xdut.xamp.hold) v(xdut.xamp.preset) v(xdut.xdiv.tap0) v(xdut.xdiv.tap1) v(xdut.xdiv.tap2) v(xdut.xdiv.tap3)
+ v(xdut.xdiv.tap4) v(xdut.xdiv.tap5) v(xdut.xdiv.tap6) v(xdut.xdiv.tap7) v(xdut.xdiv.tap8)
+ v(xdut.xdiv.tap9) v(xdut.xdiv.tap10) v(xdut.xdiv.tap11) v(xdut.xdiv.tap12) v(xdut.xdiv.tap13)
+ v(xdut.xdiv.tap14) v(xdut.xdiv.tap15) v(xdut.xdiv.tap16) v(xdut.xdiv.tap17) v(xdut.xdiv.tap18)
+ v(xdut.xdiv.tap19) v(xdut.xdiv.tap20) v(xdut.xdiv.tap21) v(xdut.xdiv.tap22) v(xdut.xdiv.tap23)
+ v(xdut.xdiv.tap24) v(xdut.xdiv.tap25) v(xdut.xdiv.tap26) v(xdut.xdiv.tap27) v(xdut.xdiv.tap28)
+ v(xdut.xdiv.tap29) v(xdut.xdiv.tap30) v(xdut.xdiv.tap31)
alterparam trim_supply=3.3
alterparam vdd=3.3
alterparam code=16
alterparam trim_temp=27
alterparam trim_shift=0
alterparam trim_miller_shift=0
reset
option temp=27
echo "settled state $&trim_state of tests/cases/settled_trim.spice, origin $&trim_origin s"
if trim_found lt 0.5
  echo "note: no settled state for $&trim_supply V, $temp C, VREF $&trim_reference V, $&trim_load uA, vth0 shifts $&trim_nfet and $&trim_pfet V, res_xhigh_po $&trim_sheet ohm/sq, MIM $&trim_area fF/um2 in tests/cases/settled_trim.spice, starting from EN"
end

* PROBE OF THE SAMPLE'S V1
* Within the first clock period V1 takes the value that the sample's output stage needs for the
* state's PG, but CZ follows it only through XRZ and XCC. While it does, the input pair carries that
* charging current, so the output sits off by up to 20 mV for several of the loop's slow time
* constants (about 3 us). A 0.5 us probe reads the sample's V1, and the run proper starts with V1 and
* CZ moved there from the state's period average of V1 (trim_v1_average, from settled_trim.spice).
if trim_found gt 0.5
  tran 0.2n 0.5u 0 5n
  let probe_v1 = -1
  meas tran probe_v1 avg v(xdut.xamp.v1) from=0.3u to=0.5u
  if probe_v1 lt 0
    echo "error: the probe of V1 at 27 C was not measured"
    quit 1
  end
  let probe_shift = probe_v1 - trim_v1_average
  set probe_first = "$&probe_shift"
  alterparam trim_miller_shift=$probe_first
  reset
  option temp=27
end
* A nominal run (no mismatch) starts from its own corner's settled state at 27 C, which the settle bench
* ran for 80 us on the same netlists, so one 2 us average after the probe reads its output and taps:
* it stops at 1.99 us. A mismatch sample starts from the nominal state and settles to its own output,
* so its run stops at the first of 5.99, 7.99 and 9.99 us where the last three 2 us averages of VOUT
* agree within 0.5 mV. Each stop falls while CLK is low: paused on a clock edge, the run left the held
* run's operating point in another state, and at slow_cold, -40 C its probe read V1 55 mV off.
* Vectors made before a tran are not seen in its plot, so the choice is carried in a variable.
let nominal_start = trim_found * (1 - trim_mismatch)
set nominal_run = "$&nominal_start"
let first_pause = trim_origin + 5.99e-6 - 4e-6*nominal_start
let first_stop = trim_origin + 10e-6
stop when time > $&first_pause
tran 0.2n $&first_stop 0 5n
let nominal_start = $nominal_run
let first_origin = trim_origin
let first_end = first_origin + 5.99e-6 - 4e-6*nominal_start
let checking = 1
if nominal_start gt 0.5
  let checking = 0
  let window_late = first_end - 2e-6
  let late_vout = -1
  meas tran late_vout avg v(vout) from=$&window_late to=$&first_end
  if late_vout lt 0
    echo "error: the first run was not measured at $&first_end s"
    quit 1
  end
end
while checking gt 0
  let window_late = first_end - 2e-6
  let window_middle = first_end - 4e-6
  let window_early = first_end - 6e-6
  let late_vout = -1
  let middle_vout = -1
  let early_vout = -1
  meas tran late_vout avg v(vout) from=$&window_late to=$&first_end
  meas tran middle_vout avg v(vout) from=$&window_middle to=$&window_late
  meas tran early_vout avg v(vout) from=$&window_early to=$&window_middle
  if (late_vout lt 0) | (middle_vout lt 0) | (early_vout lt 0)
    echo "error: the first run was not measured at $&first_end s"
    quit 1
  end
  if ((abs(late_vout - middle_vout) lt 0.5e-3) & (abs(middle_vout - early_vout) lt 0.5e-3)) | (first_end gt first_origin + 9.9e-6)
    let checking = 0
  else
    delete all
    let first_end = first_end + 2e-6
    stop when time > $&first_end
    resume
  end
end
delete all
let start_vout = -1
let settled_v1 = -1
let tap16 = -1
let hold_peak = -1
let preset_peak = -1
meas tran start_vout find v(vout) at=$&first_origin
meas tran settled_v1 avg v(xdut.xamp.v1) from=$&window_late to=$&first_end
meas tran tap16 avg v(xdut.xdiv.tap16) from=$&window_late to=$&first_end
meas tran hold_peak max v(xdut.xamp.hold) from=$&first_origin to=$&first_end
meas tran preset_peak max v(xdut.xamp.preset) from=$&first_origin to=$&first_end
let untrimmed = late_vout
if (start_vout lt 0) | (settled_v1 lt 0) | (tap16 le 0) | (hold_peak lt 0) | (preset_peak lt 0)
  echo "error: code 16 was not measured"
  quit 1
end
let restarts = 0
if (hold_peak gt 1.65) | (preset_peak gt 1.65)
  let restarts = 1
end

* NEAREST CODE FROM THE TAP RATIOS
* Code n regulates its tap at the code-16 tap voltage, so it gives untrimmed*tap16/tapn.
let nearest = -1
let nearest_error = 1e9
let predicted_v = 0
let index = 0
while index lt 32
  let tapavg = -1
  meas tran tapavg avg v(xdut.xdiv.tap$&index) from=$&window_late to=$&first_end
  if tapavg le 0
    echo "error: tap $&index was not measured"
    quit 1
  end
  let predicted = untrimmed*tap16/tapavg
  if abs(predicted - 9.0) lt nearest_error
    let nearest = index
    let nearest_error = abs(predicted - 9.0)
    let predicted_v = predicted
  end
  let index = index + 1
end
let shift = predicted_v - start_vout
* trim_v1_average is the state's own period average of V1, from settled_trim.spice.
let miller_shift = settled_v1 - trim_v1_average
if trim_found lt 0.5
  let miller_shift = 0
end
* The drift of the first run is printed where it ran three windows, a mismatch sample's.
set untrimmed_drift_run = "none"
if nominal_start lt 0.5
  let untrimmed_drift_mv = 1000*(late_vout - middle_vout)
  set untrimmed_drift_run = "$&untrimmed_drift_mv"
end
let first_us = 1e6*(first_end - first_origin)
set first_us_run = "$&first_us"
set code_held = "$&nearest"
set shift_held = "$&shift"
set miller_held = "$&miller_shift"
set untrimmed_run = "$&untrimmed"
set predicted_run = "$&predicted_v"
set restarts_run = "$&restarts"

* HELD AT THE RUN'S SUPPLY AND TEMPERATURE
save v(vout) v(xdut.xamp.hold) v(xdut.xamp.preset)
alterparam vdd=$supply_run
alterparam trim_supply=$supply_run
alterparam code=$code_held
alterparam trim_temp=$temp_run
alterparam trim_shift=$shift_held
alterparam trim_miller_shift=$miller_held
reset
option temp=$temp_run
echo "settled state $&trim_state of tests/cases/settled_trim.spice, origin $&trim_origin s"
if trim_found lt 0.5
  echo "note: no settled state for $&trim_supply V, $temp C, VREF $&trim_reference V, $&trim_load uA, vth0 shifts $&trim_nfet and $&trim_pfet V, res_xhigh_po $&trim_sheet ohm/sq, MIM $&trim_area fF/um2 in tests/cases/settled_trim.spice, starting from EN"
end
* The sample's V1 at the held temperature is not its V1 at 27 C moved by the state's change (one
* sample's differs by 18 mV), so a second probe reads it from the shifted start, and the held run
* starts with V1 and CZ there, against the held state's own period average of V1.
set probe_held = 0
if trim_found gt 0.5
  tran 0.2n 0.5u 0 5n
  let probe_v1 = -1
  meas tran probe_v1 avg v(xdut.xamp.v1) from=0.3u to=0.5u
  if probe_v1 lt 0
    echo "error: the probe of V1 at the held temperature was not measured"
    quit 1
  end
  let probe_shift = probe_v1 - trim_v1_average
  set probe_held = "$&probe_shift"
  alterparam trim_miller_shift=$probe_held
  reset
  option temp=$temp_run
end
* The sample's PG and output at the held temperature still differ from the moved state's, and the
* difference decays with the loop's slow tail of about 3 us. The held run is read over its last 6 us,
* and it stops at the first of 8, 10, 12 and 14 us where that window's drift (last 2 us less first 2 us)
* is within 1.25 mV and its last two 2 us averages agree within 0.5 mV.
let held_pause = trim_origin + 8e-6
let held_stop = trim_origin + 14e-6
stop when time > $&held_pause
tran 0.2n $&held_stop 0 5n
let held_origin = trim_origin
let held_end = held_origin + 8e-6
let checking = 1
while checking gt 0
  let window_late = held_end - 2e-6
  let window_before = held_end - 4e-6
  let window_first = held_end - 6e-6
  let vout_v = -1
  let vout_before = -1
  let vout_early = -1
  meas tran vout_v avg v(vout) from=$&window_late to=$&held_end
  meas tran vout_before avg v(vout) from=$&window_before to=$&window_late
  meas tran vout_early avg v(vout) from=$&window_first to=$&window_before
  if (vout_v lt 0) | (vout_before lt 0) | (vout_early lt 0)
    echo "error: the held run was not measured at $&held_end s"
    quit 1
  end
  if ((abs(vout_v - vout_early) lt 1.25e-3) & (abs(vout_v - vout_before) lt 0.5e-3)) | (held_end gt held_origin + 13.9e-6)
    let checking = 0
  else
    delete all
    let held_end = held_end + 2e-6
    if held_end lt held_origin + 13.9e-6
      stop when time > $&held_end
    end
    resume
  end
end
delete all
let hold_peak = -1
let preset_peak = -1
meas tran hold_peak max v(xdut.xamp.hold) from=$&held_origin to=$&held_end
meas tran preset_peak max v(xdut.xamp.preset) from=$&held_origin to=$&held_end
if (hold_peak lt 0) | (preset_peak lt 0)
  echo "error: the held run was not measured"
  quit 1
end
let restarts = $restarts_run
if (hold_peak gt $supply_run/2) | (preset_peak gt $supply_run/2)
  let restarts = restarts + 1
end
let held_drift_mv = 1000*(vout_v - vout_early)
let untrimmed_v = $untrimmed_run
let predicted_v = $predicted_run
let code = $code_held
let miller_shift_mv = 1000*$miller_held
let held_miller_shift_mv = 1000*$probe_held
let first_us = $first_us_run
let held_us = 1e6*(held_end - held_origin)
let nominal_start = $nominal_run
if nominal_start lt 0.5
  let untrimmed_drift_mv = $untrimmed_drift_run
  print untrimmed_drift_mv
end
print untrimmed_v first_us miller_shift_mv held_miller_shift_mv predicted_v code vout_v held_drift_mv held_us restarts
.endc
.end

Alfhiv trim at 27 C and 3.3 V to the nearest code, then held at the run's supply and temperature
* The clocked closed loop stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear
.param code=16
.include macro.spice
vsup vsupply 0 {vdd}
.include ../spice/alfhiv.spice
.csparam vdd_run={vdd}

vclk clksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
ven ensource 0 {vdd}
vsel selsource 0 0
rload vout 0 900k

* RUN TEMPERATURE
* A bench-only probe, read once so the held run returns to the corner's temperature.
btemp temperature 0 v=temper

* START OF EACH RUN
* Each run starts from the state the previous one settled to, moved to the predicted output.
.param vout_ic=9.0 n2_ic=7.09 n1_ic=5.19 vreg_ic=2.05 pg_ic=2.21 v1_ic=0.942
.ic v(vout)={vout_ic} v(xdut.xpump.n2)={n2_ic} v(xdut.xpump.n1)={n1_ic} v(xdut.vreg)={vreg_ic} v(xdut.pg)={pg_ic} v(xdut.xamp.v1)={v1_ic} v(xdut.xamp.cz)={v1_ic} v(xdut.xamp.idlea)=0 v(xdut.xamp.idleb)=0

* DIVIDER GUESS
* The settled divider nodes, scaled to each run's VOUT start, guide Newton only. Without them a mismatch
* sample can step a res_xhigh_po segment into the kit's negative body and stop on an overflow.
.include ../tests/cases/settled.spice
.param settled_ladder_vout={vout_ic}

.control
set num_threads=1
op
let run_temp = v(temperature)
set temp_run = "$&run_temp"
set supply_run = "$&vdd_run"

* CODE 16 AT 27 C AND 3.3 V
* Averages are taken over the last 20 clock periods of each run.
save v(vout) v(xdut.xpump.n2) v(xdut.xpump.n1) v(xdut.vreg) v(xdut.pg) v(xdut.xamp.v1) v(xdut.xdiv.tap0) v(xdut.xdiv.tap1) v(xdut.xdiv.tap2) v(xdut.xdiv.tap3)
+ v(xdut.xdiv.tap4) v(xdut.xdiv.tap5) v(xdut.xdiv.tap6) v(xdut.xdiv.tap7) v(xdut.xdiv.tap8)
+ v(xdut.xdiv.tap9) v(xdut.xdiv.tap10) v(xdut.xdiv.tap11) v(xdut.xdiv.tap12) v(xdut.xdiv.tap13)
+ v(xdut.xdiv.tap14) v(xdut.xdiv.tap15) v(xdut.xdiv.tap16) v(xdut.xdiv.tap17) v(xdut.xdiv.tap18)
+ v(xdut.xdiv.tap19) v(xdut.xdiv.tap20) v(xdut.xdiv.tap21) v(xdut.xdiv.tap22) v(xdut.xdiv.tap23)
+ v(xdut.xdiv.tap24) v(xdut.xdiv.tap25) v(xdut.xdiv.tap26) v(xdut.xdiv.tap27) v(xdut.xdiv.tap28)
+ v(xdut.xdiv.tap29) v(xdut.xdiv.tap30) v(xdut.xdiv.tap31)
alterparam vdd=3.3
alterparam code=16
reset
option temp=27
tran 0.2n 20u 0 5n
let untrimmed = -1
meas tran untrimmed avg v(vout) from=18u to=20u
let tap16 = -1
meas tran tap16 avg v(xdut.xdiv.tap16) from=18u to=20u
let state_n2 = -1
let state_n1 = -1
let state_vreg = -1
let state_pg = -1
let state_v1 = -1
meas tran state_n2 avg v(xdut.xpump.n2) from=18u to=20u
meas tran state_n1 avg v(xdut.xpump.n1) from=18u to=20u
meas tran state_vreg avg v(xdut.vreg) from=18u to=20u
meas tran state_pg avg v(xdut.pg) from=18u to=20u
meas tran state_v1 avg v(xdut.xamp.v1) from=18u to=20u
if (untrimmed lt 0) | (tap16 le 0) | (state_vreg lt 0) | (state_pg lt 0) | (state_v1 lt 0)
  echo "error: code 16 did not settle"
  quit 1
end
set untrimmed_run = "$&untrimmed"
set n2_run = "$&state_n2"
set n1_run = "$&state_n1"
set vreg_run = "$&state_vreg"
set pg_run = "$&state_pg"
set v1_run = "$&state_v1"

* NEAREST CODE FROM THE TAP RATIOS
* Code n regulates its tap at the code-16 tap voltage, so it gives untrimmed*tap16/tapn.
let nearest = -1
let nearest_error = 1e9
let predicted_v = 0
let predicted_all = vector(32)
let index = 0
while index lt 32
  let tapavg = -1
  meas tran tapavg avg v(xdut.xdiv.tap$&index) from=18u to=20u
  if tapavg le 0
    echo "error: tap $&index was not measured"
    quit 1
  end
  let predicted = untrimmed*tap16/tapavg
  let predicted_all[$&index] = predicted
  if abs(predicted - 9.0) lt nearest_error
    let nearest = index
    let nearest_error = abs(predicted - 9.0)
    let predicted_v = predicted
  end
  let index = index + 1
end
let neighbour = nearest + 1
if predicted_v gt 9.0
  let neighbour = nearest - 1
end
if neighbour gt 31
  let neighbour = 30
end
if neighbour lt 0
  let neighbour = 1
end
set code_a = "$&nearest"
set code_b = "$&neighbour"
let start_a = predicted_all[$&nearest]
let start_b = predicted_all[$&neighbour]
let shift_a = start_a - untrimmed
let shift_b = start_b - untrimmed
let n2_a = state_n2 + 2*shift_a/3
let n1_a = state_n1 + shift_a/3
let vreg_a = state_vreg + shift_a/2.85
let n2_b = state_n2 + 2*shift_b/3
let n1_b = state_n1 + shift_b/3
let vreg_b = state_vreg + shift_b/2.85
set start_a = "$&start_a"
set start_b = "$&start_b"
set n2_a = "$&n2_a"
set n1_a = "$&n1_a"
set vreg_a = "$&vreg_a"
set n2_b = "$&n2_b"
set n1_b = "$&n1_b"
set vreg_b = "$&vreg_b"
echo "predicted nearest code $code_a at $&predicted_v V, neighbour $code_b"

* CONFIRM THE CODE AND ITS NEIGHBOUR
save v(vout)
alterparam code=$code_a
alterparam vout_ic=$start_a
alterparam n2_ic=$n2_a
alterparam n1_ic=$n1_a
alterparam vreg_ic=$vreg_a
alterparam pg_ic=$pg_run
alterparam v1_ic=$v1_run
reset
option temp=27
tran 0.2n 10u 0 5n
let confirm = -1
meas tran confirm avg v(vout) from=8u to=10u
set vout_a = "$&confirm"

alterparam code=$code_b
alterparam vout_ic=$start_b
alterparam n2_ic=$n2_b
alterparam n1_ic=$n1_b
alterparam vreg_ic=$vreg_b
reset
option temp=27
tran 0.2n 10u 0 5n
let confirm = -1
meas tran confirm avg v(vout) from=8u to=10u
set vout_b = "$&confirm"

let vout_a = $vout_a
let vout_b = $vout_b
if (vout_a lt 0) | (vout_b lt 0)
  echo "error: a confirming run did not settle"
  quit 1
end
let code = $code_a
let trimmed_27 = vout_a
set start_held = "$start_a"
set n2_held = "$n2_a"
set n1_held = "$n1_a"
set vreg_held = "$vreg_a"
if abs(vout_b - 9.0) lt abs(vout_a - 9.0)
  let code = $code_b
  let trimmed_27 = vout_b
  set start_held = "$start_b"
  set n2_held = "$n2_b"
  set n1_held = "$n1_b"
  set vreg_held = "$vreg_b"
end
set code_held = "$&code"
set trimmed_run = "$&trimmed_27"

* HELD AT THE RUN'S SUPPLY AND TEMPERATURE
* The pass PMOS carries the same VREG current at the run's supply, so its gate starts moved by the
* supply change; left at its 3.3 V value, PG needs most of the run to slew up at 3.6 V.
let pg_held = $pg_run + $supply_run - 3.3
set pg_held = "$&pg_held"
alterparam vdd=$supply_run
alterparam code=$code_held
alterparam vout_ic=$start_held
alterparam n2_ic=$n2_held
alterparam n1_ic=$n1_held
alterparam vreg_ic=$vreg_held
alterparam pg_ic=$pg_held
reset
option temp=$temp_run
* The drift from the 18 to 20 us average to the 23 to 25 us one shows how far it is from settled.
tran 0.2n 25u 0 5n
let vout_v = -1
let vout_early = -1
meas tran vout_v avg v(vout) from=23u to=25u
meas tran vout_early avg v(vout) from=18u to=20u
if (vout_v lt 0) | (vout_early lt 0)
  echo "error: the held run did not settle"
  quit 1
end
let held_drift_mv = 1000*(vout_v - vout_early)
let untrimmed_v = $untrimmed_run
let trimmed_v = $trimmed_run
let code = $code_held
echo "code $code_a gave $vout_a V and code $code_b gave $vout_b V at 27 C and 3.3 V"
print untrimmed_v trimmed_v code vout_v held_drift_mv
.endc
.end

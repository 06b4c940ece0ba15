fb_divider taps, overvoltage tap, VMID and flatness
.include ../../build/kit/tt.spice
.include ../../spice/fb_divider.spice
.param vdd=3.3
.temp 27
.option seed=1

* SOURCES
vdd vdd 0 {vdd}
vout vout 0 dc 9.0 ac 1
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdiv vdd 0 vout trim4 trim3 trim2 trim1 trim0 fb ovtap vmid fb_divider
cin fb 0 10f

.control
set num_threads=1
let setpoint = vector(32)
let code = 0
while code < 32
  alter vtrim4 dc = {$&vdd} * floor(code/16)
  alter vtrim3 dc = 3.3 * (floor(code/8) - 2*floor(code/16))
  alter vtrim2 dc = 3.3 * (floor(code/4) - 2*floor(code/8))
  alter vtrim1 dc = 3.3 * (floor(code/2) - 2*floor(code/4))
  alter vtrim0 dc = 3.3 * (code - 2*floor(code/2))
  op
  let setpoint[code] = 1.2 * 9.0 / v(fb)
  if code = 16
    let vmid_ratio = v(vmid)/9.0
    let ov_threshold_v = 1.2 * 9.0 / v(ovtap)
    let idiv_ua = -i(vout)*1e6
  end
  let code = code + 1
end
let code16_v = setpoint[16]
let code0_v = setpoint[0]
let code31_v = setpoint[31]
let step = setpoint[1,31] - setpoint[0,30]
let lsb_min_mv = 1000*vecmin(step)
let lsb_max_mv = 1000*vecmax(step)
print code16_v code0_v code31_v lsb_min_mv lsb_max_mv vmid_ratio ov_threshold_v idiv_ua
ac dec 10 100 100meg
let fb_flat_db = db(v(fb)/v(fb)[0])
let vmid_flat_db = db(v(vmid)/v(vmid)[0])
meas ac fb_min_db min fb_flat_db
meas ac fb_max_db max fb_flat_db
meas ac vmid_min_db min vmid_flat_db from=100 to=1e6
meas ac vmid_max_db max vmid_flat_db from=100 to=1e6
meas ac fb_pole_hz when fb_flat_db=-3
.endc
.end

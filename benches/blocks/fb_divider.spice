fb_divider taps, overvoltage tap, VMID and flatness
.include ../../build/kit/tt.spice
.include ../../spice/fb_divider.spice
.param vdd=3.3
.temp 27
.option seed=1 reltol=1e-6

* SOURCES
vdd vdd 0 {vdd}
vout vout 0 dc 9.0 ac 1
vcode code 0 16
btrim4 trim4 0 v = 3.3*floor(v(code)/16 + 0.01)
btrim3 trim3 0 v = 3.3*(floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01))
btrim2 trim2 0 v = 3.3*(floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
btrim1 trim1 0 v = 3.3*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
btrim0 trim0 0 v = 3.3*(floor(v(code) + 0.01) - 2*floor(v(code)/2 + 0.01))

xdiv vdd 0 vout trim4 trim3 trim2 trim1 trim0 fb ovtap vmid fb_divider
cin fb 0 10f

.control
set num_threads=1
op
let vmid_ratio = v(vmid)/9.0
let ov_threshold_v = 1.2 * 9.0 / v(ovtap)
let idiv_ua = -i(vout)*1e6
print v(fb) v(vmid) v(ovtap) vmid_ratio ov_threshold_v idiv_ua
dc vcode 0 31 1
let setpoint = 1.2 * 9.0 / v(fb)
let code16_v = setpoint[16]
let code0_v = setpoint[0]
let code31_v = setpoint[31]
let lsb_min_mv = 1e6
let lsb_max_mv = -1e6
let index = 0
while index < 31
  let lsb = 1000*(setpoint[index + 1] - setpoint[index])
  if lsb < lsb_min_mv
    let lsb_min_mv = lsb
  end
  if lsb > lsb_max_mv
    let lsb_max_mv = lsb
  end
  let index = index + 1
end
print code16_v code0_v code31_v lsb_min_mv lsb_max_mv
ac dec 10 100 100meg
let fb_flat_db = db(v(fb)/v(fb)[0])
let vmid_flat_db = db(v(vmid)/v(vmid)[0])
meas ac fb_min_db min fb_flat_db
meas ac fb_max_db max fb_flat_db
meas ac fb_mid_db min fb_flat_db from=100 to=1e6
meas ac vmid_min_db min vmid_flat_db from=100 to=1e6
meas ac vmid_max_db max vmid_flat_db from=100 to=1e6
meas ac fb_pole_hz when fb_flat_db=-3
.endc
.end

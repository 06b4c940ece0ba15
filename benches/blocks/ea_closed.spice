* ea_closed: error amplifier closing the loop through a pass device and a linear pump stand-in
.include ../../build/kit/tt.spice
.include ../../spice/error_amp.spice
.param vdd=3.3 vref=1.2
.temp 27

* SUPPLY AND INPUTS
* EN rises at 2 us, VREF steps by 10 mV at 50 us, the load steps at 80 us.
VDD VDD 0 {vdd}
VENS ENS 0 PWL(0 0 2u 0 2.001u {vdd})
REN ENS EN 1k
VCLK CLK 0 0
VREFS VREFS 0 PWL(0 {vref} 50u {vref} 50.01u {vref+0.01})
RREF VREFS VREF 10k
VOVTAP OVTAP 0 1.0

* AMPLIFIER
xamp VDD 0 EN CLK VREF FB OVTAP PG OV error_amp

* PASS DEVICE AND VREG
XPASS1 VREG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPASS2 VREG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPASS3 VREG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPASS4 VREG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
CVREG VREG 0 30p

* PUMP STAND-IN
* RPUMP is the pump's switching conductance (60 uA at 2.45 V). The output capacitor appears on VREG
* as COUTR behind ROUTR. FB is the divider tap of VOUT = 2.03 V + 2.85 V(NOUT), so FB starts at 0.27 V
* with the pump idle and reaches 1.2 V at VREG = 2.45 V. ILOAD adds the VREG current of a 9 uA load step.
RPUMP VREG 0 41k
ROUTR VREG NOUT 3.5k
COUTR NOUT 0 170p
ILOAD VREG 0 PWL(0 0 80u 0 80.01u 36u)
EFB FB 0 VALUE={(2.03 + 2.85*V(NOUT))*1.2/9}

.control
set num_threads=1
save v(fb) v(pg) v(vreg) v(nout) v(xamp.ss) v(en) i(vdd)
tran 10n 110u
let vout = 2.03 + 2.85*v(nout)
meas tran fb_start find v(fb) at=1.9u
meas tran fb_final find v(fb) at=49.9u
meas tran fb_peak max v(fb) from=2u to=49.9u
let overshoot_pct = 100*(fb_peak - fb_final)/fb_final
meas tran t_in_band when v(fb)=1.188 rise=last from=2u to=49.9u
let settle_us = (t_in_band - 2e-6)*1e6
meas tran t_out_high when v(fb)=1.212 cross=last from=2u to=49.9u
print fb_start fb_final overshoot_pct settle_us
meas tran pg_peset find v(pg) at=4u
meas tran vout_min_startup min vout from=2u to=49.9u
meas tran step_final find v(fb) at=79.9u
meas tran step_peak max v(fb) from=50u to=79.9u
let step_overshoot_pct = 100*(step_peak - step_final)/(step_final - fb_final)
meas tran t_step_band when v(fb)=1.2099 rise=last from=50u to=79.9u
let step_settle_us = (t_step_band - 50e-6)*1e6
print step_overshoot_pct step_settle_us
meas tran load_min min v(fb) from=80u to=110u
meas tran load_final find v(fb) at=110u
let load_dip_mv = (load_final - load_min)*1e3
let load_dip_vout_mv = load_dip_mv*9/1.2
meas tran t_load_band when v(fb)=1.2089 rise=last from=80u to=110u
let load_settle_us = (t_load_band - 80e-6)*1e6
meas tran iddq avg i(vdd) from=45u to=49u
print load_dip_mv load_dip_vout_mv load_settle_us
wrdata /tmp/ea_run/closed.txt v(fb) v(pg) v(vreg) v(xamp.ss)
.endc
.end

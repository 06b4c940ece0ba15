* ea_loop: error amplifier open-loop gain, loaded by the pass device
.include ../../build/kit/tt.spice
.include ../../spice/error_amp.spice
.param vdd=3.3 vref=1.2 vregset=2.2 fpole=20e3
.csparam fpole={fpole}
.temp 27

* SUPPLY AND INPUTS
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VCLK CLK 0 0
VREF VREF 0 {vref}
VOVTAP OVTAP 0 1.0

* AMPLIFIER
xamp VDD 0 EN CLK VREF FB OVTAP PG OV error_amp

* PASS DEVICE AND VREG LOAD
* The load resistor draws about 60 uA at the set VREG.
XPASS1 VREG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPASS2 VREG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPASS3 VREG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPASS4 VREG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
CVREG VREG 0 30p
RLOAD VREG 0 {vregset/60u}

* DC LOOP
* FB follows VREG with the plant's DC slope through a 1 GH choke, so the loop sets the operating
* point and is open for AC. The AC test signal enters FB through a 1 F capacitor.
EPLANT FBDC 0 VALUE={vref + 0.38*(V(VREG) - vregset)}
LDC FBDC FB 1G
CAC FB FBAC 1
VAC FBAC 0 DC 0 AC 1

.control
set num_threads=1
save v(pg) v(fb) v(vreg) v(xamp.ss) v(xamp.v1) v(xamp.preset) v(xamp.hold) v(ov) v(xamp.vcls) @m.xamp.xmb11.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xamp.xmb12.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xamp.xmb13.msky130_fd_pr__nfet_g5v0d10v5[id] i(vdd)
op
print v(pg) v(vreg) v(fb) v(xamp.ss) v(xamp.v1) v(xamp.preset) v(xamp.hold) v(ov) v(xamp.vcls)
let ibias_ua = (@m.xamp.xmb11.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xmb12.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xmb13.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
let ivdd_ua = -i(vdd)*1e6
print ibias_ua ivdd_ua
ac dec 40 10 100e6
let gain = v(pg)/v(fb)
let gdb = db(gain)
let gph = 180/pi*cph(gain)
meas ac ugf_hz when gdb=0 fall=1
meas ac ph_ugf find gph at=ugf_hz
let pm_deg = 180 + ph_ugf
print pm_deg
let plant = 3/(1 + j(frequency/fpole))
let loopg = gain*plant
let ldb = db(loopg)
let lph = 180/pi*cph(loopg)
meas ac loop_xover_hz when ldb=0 fall=1
meas ac loop_ph find lph at=loop_xover_hz
let loop_pm_deg = 180 + loop_ph
print loop_pm_deg
meas ac gain_dc_db find gdb at=10
.endc
.end

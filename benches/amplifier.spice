Alfhiv error amplifier offset and slew, loop closed through the pass device
.include ../spice/error_amp.spice

* SUPPLY AND INPUTS
vsup vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 0
vrefsource vrefsource 0 {vref}
rref vrefsource vref 10k
vovtap ovtap 0 1.0

xamp vdd 0 en clk vref fb ovtap pg ov error_amp

* CLOCK WATCH
* CLK is static here, so the watch's two nodes are held where a running clock keeps them.
vwatcha xamp.idlea 0 0
vwatchb xamp.idleb 0 0

* PASS DEVICE AND VREG LOAD
* The load draws the pump's 60 uA at VREG = 2.2 V, and the resistive tap puts FB at VREF there.
xpass1 vreg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpass2 vreg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpass3 vreg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpass4 vreg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
cvreg vreg 0 30p
rload vreg 0 36.7k
rtop vreg tap 1Meg
rbottom tap 0 1.2Meg

* TAIL COPIES
* Devices of an extracted block are renumbered, so XMT can't be probed by name. Two copies of it in the
* bench take VBP through a buffer, so they add no load to the bias: one with its drain held at TAIL
* carries XMT's current and gives its saturation voltage, one with its drain held 1 V below VDD gives
* the tail's current in saturation. At a corner both copies match XMT; in a mismatch sample they draw
* their own, so the tail rows run at a corner only.
etailgate tailgate 0 xamp.vbp 0 1
etailat tailforce 0 xamp.tail 0 1
vtailat tailforce tailat 0
xtailat tailat tailgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtailcopy tailcopy tailgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
vtailcopy tailcopy 0 {vdd - 1}

* ERROR STEPS
* 15 mV steps stay under the boost threshold. The 1.2 V steps ask for a VREG outside 0 to VDD, so
* the loop opens and PG slews from rail to clamp.
verror fb tap pwl(0 0 2u 0 2.01u 15m 12u 15m 12.01u 0 22u 0 22.01u -1.2 27u -1.2 27.01u 1.2 32u 1.2 32.01u -1.2 37u -1.2)

.control
set num_threads=1
op
let offset_mv = 1000*(v(fb) - v(vref) - v(fb, tap))
print offset_mv

* INPUT TAIL HEADROOM
* XMT's drain-source voltage beyond the model's saturation voltage, and its current against the copy's.
let tail_headroom_mv = 1000*(v(vdd) - v(xamp.tail) - abs(@m.xtailat.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let tail_ua = 1e6*abs(i(vtailat))
let tail_current_pct = 100*abs(i(vtailat))/abs(i(vtailcopy))
print tail_headroom_mv tail_ua tail_current_pct
save v(pg)
tran 5n 37u 0 5n
let dpg = deriv(v(pg))
let small_rate = -1
meas tran small_rate max dpg from=2.01u to=12u
let slew_small_vus = small_rate*1e-6
let pg_top = -1
let pg_bottom = -1
meas tran pg_bottom find v(pg) at=27u
meas tran pg_top find v(pg) at=32u
let up_from = pg_bottom + 0.3*(pg_top - pg_bottom)
let up_to = pg_bottom + 0.7*(pg_top - pg_bottom)
let t_up_from = -1
let t_up_to = -1
let t_down_from = -1
let t_down_to = -1
meas tran t_up_from when v(pg)=up_from rise=1 from=27u
meas tran t_up_to when v(pg)=up_to rise=1 from=27u
meas tran t_down_from when v(pg)=up_to fall=1 from=32u
meas tran t_down_to when v(pg)=up_from fall=1 from=32u
if (t_up_from lt 0) | (t_up_to lt 0) | (t_down_from lt 0) | (t_down_to lt 0)
  echo "error: PG did not cross its slew window"
  quit 1
end
let slew_up_vus = 0.4*(pg_top - pg_bottom)/(t_up_to - t_up_from)*1e-6
let slew_down_vus = 0.4*(pg_top - pg_bottom)/(t_down_to - t_down_from)*1e-6
print slew_small_vus slew_up_vus slew_down_vus pg_top pg_bottom
.endc
.end

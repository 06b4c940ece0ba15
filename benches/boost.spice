Alfhiv slew boost threshold, loop open, V1 held
.include ../spice/error_amp.spice

* SUPPLY AND INPUTS
vsup vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 0
vrefsource vrefsource 0 {vref}
rref vrefsource vref 10k
vovtap ovtap 0 1.0
vfb fb vref 0

xamp vdd 0 en clk vref fb ovtap pg ov error_amp

* CLOCK WATCH
vwatcha xamp.idlea 0 0
vwatchb xamp.idleb 0 0

* V1 HELD
* V1 sits at its closed-loop level, so XMUZ and XMDZ see the drain voltages they have in the loop.
vv1 xamp.v1 0 0.99

* MIRROR COPIES
* Devices of an extracted block are renumbered, so XMUZ and XMDZ can't be probed by name. A copy of each
* in the bench, its gate on the mirror's input and its drain held at V1's level, carries the current
* that the mirror passes into V1. In a mismatch sample the copies draw their own mismatch, which moves
* the threshold by under 0.5 mV (the mirrors' share, doc/failures.md).
xuzcopy uzcopy xamp.upx 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vuzcopy uzcopy 0 0.99
xdzcopy dzcopy xamp.dnm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vdzcopy dzcopy 0 0.99

* A side fires where its mirror sources or sinks 20 nA into V1.
* The level is found on the logarithm of the current, which is nearly straight through the knee, so
* 2 mV steps read it within 0.2 mV of a 0.2 mV sweep.
.csparam level=20n

.control
set num_threads=1
op
let ss_offset_mv = 1000*(v(xamp.ss) - v(vref))
print ss_offset_mv
save v(fb) v(xamp.ss) i(vuzcopy) i(vdzcopy)
dc vfb -0.12 0.12 2m
let error = v(fb) - v(xamp.ss)
let up_current = abs(i(vuzcopy))
let down_current = abs(i(vdzcopy))
let up_log = ln(up_current + 1e-15)
let down_log = ln(down_current + 1e-15)
let level_log = ln(level)
let up_at = -1
let down_at = -1
meas dc up_at find error when up_log=$&level_log rise=1
meas dc down_at find error when down_log=$&level_log fall=1
if (up_at lt 0) | (down_at gt 0)
  echo "error: a boost side did not pass its level inside the sweep, or passed it on the wrong side"
  quit 1
end
let up_threshold_mv = 1000*up_at
let down_threshold_mv = -1000*down_at
let up_rest = -1
let down_rest = -1
meas dc up_rest find up_current at=0
meas dc down_rest find down_current at=0
let up_rest_na = 1e9*up_rest
let down_rest_na = 1e9*down_rest
print up_threshold_mv down_threshold_mv up_rest_na down_rest_na
.endc
.end

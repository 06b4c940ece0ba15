Alfhiv error amplifier open-loop gain, loaded by the pass device
.include ../spice/alfhiv.spice
.param vregset=2.2

* SUPPLY AND INPUTS
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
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
* The load resistor draws about 60 uA at the set VREG, the pump's current at 10 uA.
xpass1 vreg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpass2 vreg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpass3 vreg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpass4 vreg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
cvreg vreg 0 30p
rload vreg 0 {vregset/60u}

* DC LOOP
* FB follows VREG with the plant's DC slope through a 1 GH choke, so the loop sets the operating
* point and is open for AC. The test signal enters FB through a 1 F capacitor.
eplant fbdc 0 value={vref + 0.38*(v(vreg) - vregset)}
ldc fbdc fb 1G
cac fb fbac 1
vac fbac 0 dc 0 ac 1

.control
set num_threads=1
save v(pg) v(fb) v(vreg)
op
print v(pg) v(vreg) v(fb)
ac dec 40 10 100e6
let gain = v(pg)/v(fb)
let gdb = db(gain)
let gph = 180/pi*cph(gain)
let ugf_hz = -1
meas ac ugf_hz when gdb=0 fall=1
if ugf_hz lt 0
  echo "error: no unity-gain crossing"
  quit 1
end
meas ac ph_ugf find gph at=ugf_hz
meas ac gain_dc_db find gdb at=10
let pm_deg = 180 + ph_ugf
print ugf_hz gain_dc_db pm_deg
.endc
.end

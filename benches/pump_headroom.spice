Alfhiv pump core headroom at 10 uA with the pass device fully on
* The clocked pump stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear

* SUPPLY AND INPUTS
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vclk clksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clksource clk 1k
ven ensource 0 {vdd}
ren ensource en 1k
rov ov 0 1k
rpg pg 0 1k

* OUTPUT LOAD
cout vout 0 20p
iload vout 0 10u

xdut vdd 0 clk en ov pg vreg vout pump_core

* near the open-loop operating point, so 12 us settle the output to well under a millivolt a microsecond
.ic v(vout)={4*vdd-1.3} v(xdut.n2)={3*vdd-0.9} v(xdut.n1)={2*vdd-0.45} v(vreg)={vdd-0.05}

.control
set num_threads=1
save v(vout)
tran 0.2n 16u 0 1n
let vout_v = -1
let vout_early_v = -1
let vout_late_v = -1
meas tran vout_v avg v(vout) from=12u to=16u
meas tran vout_early_v avg v(vout) from=12u to=14u
meas tran vout_late_v avg v(vout) from=14u to=16u
let drift_mv = (vout_late_v - vout_early_v)*1000
print vout_v drift_mv
.endc
.end

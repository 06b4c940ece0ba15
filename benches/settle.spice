Alfhiv settled state at code 16 and the corner's load
* The clocked closed loop stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear
.param code=16
.include macro.spice
vsup vsupply 0 {vdd}
.include ../spice/alfhiv.spice
.csparam supply_corner={vdd}
.csparam settle_stop={settle_us*1e-6}
.csparam settle_early={settle_us*1e-6-7e-6}
.csparam settle_late={settle_us*1e-6-5e-6}
.csparam settle_tail={settle_us*1e-6-2e-6}

vclk clksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
ven ensource 0 {vdd}
vsel selsource 0 0
* load_ua, the load at 9 V, comes from the corner of settle/alfhiv.toml
rload vout 0 {9e6/load_ua}

* GENERIC START
* V1 and CZ start together near their tt level, so the Miller capacitor starts without a kick.
.ic v(vout)=9.0 v(xdut.xpump.n2)=7.09 v(xdut.xpump.n1)=5.19 v(xdut.vreg)=2.05 v(xdut.pg)={vdd-1.09} v(xdut.xamp.v1)=0.94 v(xdut.xamp.cz)=0.94 v(xdut.xamp.idlea)=0 v(xdut.xamp.idleb)=0

.control
set num_threads=1
set settle_nodes = ( vout xdut.xpump.n1 xdut.xpump.n2 xdut.vreg xdut.pg xdut.xamp.v1 xdut.xamp.cz xdut.xamp.ss )
set settle_nodes = ( $settle_nodes xdut.xpump.xstage1_f1 xdut.xpump.xstage1_f2 xdut.xpump.xstage2_f1 xdut.xpump.xstage2_f2 )
set settle_nodes = ( $settle_nodes xdut.xpump.xstage3_f1 xdut.xpump.xstage3_f2 )
set settle_nodes = ( $settle_nodes xdut.vmid xdut.fb xdut.ovtap xdut.xdiv.vq xdut.xdiv.bot1 )
set settle_nodes = ( $settle_nodes xdut.xdiv.top1 xdut.xdiv.top2 xdut.xdiv.top3 xdut.xdiv.top5 xdut.xdiv.top6 xdut.xdiv.top7 )
set settle_nodes = ( $settle_nodes xdut.xdiv.mid1 xdut.xdiv.mid2 xdut.xdiv.mid3 xdut.xdiv.mid4 xdut.xdiv.mid5 )
set settle_nodes = ( $settle_nodes xdut.xdiv.tap0 xdut.xdiv.tap1 xdut.xdiv.tap2 xdut.xdiv.tap3 xdut.xdiv.tap4 xdut.xdiv.tap5 )
set settle_nodes = ( $settle_nodes xdut.xdiv.tap6 xdut.xdiv.tap7 xdut.xdiv.tap8 xdut.xdiv.tap9 xdut.xdiv.tap10 xdut.xdiv.tap11 )
set settle_nodes = ( $settle_nodes xdut.xdiv.tap12 xdut.xdiv.tap13 xdut.xdiv.tap14 xdut.xdiv.tap15 xdut.xdiv.tap16 xdut.xdiv.tap17 )
set settle_nodes = ( $settle_nodes xdut.xdiv.tap18 xdut.xdiv.tap19 xdut.xdiv.tap20 xdut.xdiv.tap21 xdut.xdiv.tap22 xdut.xdiv.tap23 )
set settle_nodes = ( $settle_nodes xdut.xdiv.tap24 xdut.xdiv.tap25 xdut.xdiv.tap26 xdut.xdiv.tap27 xdut.xdiv.tap28 xdut.xdiv.tap29 )
set settle_nodes = ( $settle_nodes xdut.xdiv.tap30 xdut.xdiv.tap31 )
set supply_corner = "$&supply_corner"
set temp_corner = "$temp"
save v(vout) v(xdut.xpump.n1) v(xdut.xpump.n2) v(xdut.vreg) v(xdut.pg) v(xdut.xamp.v1) v(xdut.xamp.cz) v(xdut.xamp.ss)
+ v(xdut.xpump.xstage1_f1) v(xdut.xpump.xstage1_f2) v(xdut.xpump.xstage2_f1) v(xdut.xpump.xstage2_f2)
+ v(xdut.xpump.xstage3_f1) v(xdut.xpump.xstage3_f2)
+ v(xdut.vmid) v(xdut.fb) v(xdut.ovtap) v(xdut.xdiv.vq) v(xdut.xdiv.bot1)
+ v(xdut.xdiv.top1) v(xdut.xdiv.top2) v(xdut.xdiv.top3) v(xdut.xdiv.top5) v(xdut.xdiv.top6) v(xdut.xdiv.top7)
+ v(xdut.xdiv.mid1) v(xdut.xdiv.mid2) v(xdut.xdiv.mid3) v(xdut.xdiv.mid4) v(xdut.xdiv.mid5)
+ v(xdut.xdiv.tap0) v(xdut.xdiv.tap1) v(xdut.xdiv.tap2) v(xdut.xdiv.tap3) v(xdut.xdiv.tap4) v(xdut.xdiv.tap5)
+ v(xdut.xdiv.tap6) v(xdut.xdiv.tap7) v(xdut.xdiv.tap8) v(xdut.xdiv.tap9) v(xdut.xdiv.tap10) v(xdut.xdiv.tap11)
+ v(xdut.xdiv.tap12) v(xdut.xdiv.tap13) v(xdut.xdiv.tap14) v(xdut.xdiv.tap15) v(xdut.xdiv.tap16) v(xdut.xdiv.tap17)
+ v(xdut.xdiv.tap18) v(xdut.xdiv.tap19) v(xdut.xdiv.tap20) v(xdut.xdiv.tap21) v(xdut.xdiv.tap22) v(xdut.xdiv.tap23)
+ v(xdut.xdiv.tap24) v(xdut.xdiv.tap25) v(xdut.xdiv.tap26) v(xdut.xdiv.tap27) v(xdut.xdiv.tap28) v(xdut.xdiv.tap29)
+ v(xdut.xdiv.tap30) v(xdut.xdiv.tap31)

* settle_us comes from the corner: at fast_hot the output still moved 10 mV in 5 us at 40 us, and the
* fast, cold and high-passive corner drifted 1.1 mV in 5 us at 80 us.
set settle_stop = "$&settle_stop"
set settle_early = "$&settle_early"
set settle_late = "$&settle_late"
set settle_tail = "$&settle_tail"
tran 0.2n $settle_stop 0 1n
let vout_early = -1
let vout_late = -1
meas tran vout_early avg v(vout) from=$settle_early to=$settle_late
meas tran vout_late avg v(vout) from=$settle_tail to=$settle_stop
if (vout_early lt 0) | (vout_late lt 0)
  echo "error: the output was not measured"
  quit 1
end
let drift_mv = 1000*(vout_late - vout_early)
print vout_late drift_mv

* STATE AT THE END OF A CLOCK PERIOD
* Every node is taken at one instant, where CLK has been low for 49 ns, so the flying capacitors'
* charge agrees with the rest. Period averages would start the pump with a kick of 50 mV on VOUT.
foreach node $settle_nodes
  let level = -1e9
  meas tran level find v($node) at=$settle_stop
  if level lt -1e8
    echo "error: $node was not measured"
    quit 1
  end
  echo "settled $supply_corner $temp_corner $node $&level"
end

* PERIOD AVERAGE OF V1
* A trim run compares its own V1 with this, since V1 at one instant carries the clock's ripple.
let v1_average = -1e9
meas tran v1_average avg v(xdut.xamp.v1) from=$settle_tail to=$settle_stop
if v1_average lt -1e8
  echo "error: the average of V1 was not measured"
  quit 1
end
echo "average $supply_corner $temp_corner xdut.xamp.v1 $&v1_average"
.endc
.end

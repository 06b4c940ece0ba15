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
* load_ua, the load at 9 V, comes from the corner of signoff/records/settle.toml
rload vout 0 {9e6/load_ua}

* KEYS OF THE STATE
* The benches recognise a corner by the kit's corner parameters with the supply, temperature, VREF
* and load.
.csparam key_nfet={sw_vth0_sky130_fd_pr__nfet_g5v0d10v5}
.csparam key_pfet={sw_vth0_sky130_fd_pr__pfet_g5v0d10v5}
.csparam key_sheet={sw_sky130_fd_pr__res_xhigh_po_rs}
.csparam key_area={sw_cap_mim_ca*1e15}
.csparam key_reference={vref}
.csparam key_load={load_ua}

* GENERIC START
* V1 and CZ start together near their tt level, so the Miller capacitor starts without a kick.
.ic v(vout)=9.0 v(xdut.xpump.n2)=7.09 v(xdut.xpump.n1)=5.19 v(xdut.vreg)=2.05 v(xdut.pg)={vdd-1.09} v(xdut.xamp.v1)=0.94 v(xdut.xamp.cz)=0.94 v(xdut.xamp.idlea)=0 v(xdut.xamp.idleb)=0

* DIVIDER GUESS
* With KLU the first operating point at ff, 27 C, 3.3 V put 1.9e159 V on a res_xhigh_po body and
* ngspice reported an error, so the divider starts Newton from the tt state's ratios at 9.0 V.
.nodeset v(xdut.vmid)=4.496 v(xdut.fb)=1.2 v(xdut.ovtap)=1.09 v(xdut.xdiv.vq)=6.749 v(xdut.xdiv.bot1)=0.5453 v(xdut.xdiv.top1)=8.438
+ v(xdut.xdiv.top2)=7.875 v(xdut.xdiv.top3)=7.312 v(xdut.xdiv.top5)=6.186 v(xdut.xdiv.top6)=5.623 v(xdut.xdiv.top7)=5.059 v(xdut.xdiv.mid1)=3.957
+ v(xdut.xdiv.mid2)=3.419 v(xdut.xdiv.mid3)=2.88 v(xdut.xdiv.mid4)=2.341 v(xdut.xdiv.mid5)=1.802 v(xdut.xdiv.tap0)=1.263 v(xdut.xdiv.tap1)=1.259
+ v(xdut.xdiv.tap2)=1.255 v(xdut.xdiv.tap3)=1.251 v(xdut.xdiv.tap4)=1.247 v(xdut.xdiv.tap5)=1.243 v(xdut.xdiv.tap6)=1.239 v(xdut.xdiv.tap7)=1.235
+ v(xdut.xdiv.tap8)=1.232 v(xdut.xdiv.tap9)=1.228 v(xdut.xdiv.tap10)=1.224 v(xdut.xdiv.tap11)=1.22 v(xdut.xdiv.tap12)=1.216 v(xdut.xdiv.tap13)=1.212
+ v(xdut.xdiv.tap14)=1.208 v(xdut.xdiv.tap15)=1.204 v(xdut.xdiv.tap16)=1.2 v(xdut.xdiv.tap17)=1.196 v(xdut.xdiv.tap18)=1.192 v(xdut.xdiv.tap19)=1.188
+ v(xdut.xdiv.tap20)=1.184 v(xdut.xdiv.tap21)=1.18 v(xdut.xdiv.tap22)=1.176 v(xdut.xdiv.tap23)=1.172 v(xdut.xdiv.tap24)=1.169 v(xdut.xdiv.tap25)=1.165
+ v(xdut.xdiv.tap26)=1.161 v(xdut.xdiv.tap27)=1.157 v(xdut.xdiv.tap28)=1.153 v(xdut.xdiv.tap29)=1.149 v(xdut.xdiv.tap30)=1.145 v(xdut.xdiv.tap31)=1.141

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
echo "key $&key_nfet $&key_pfet $&key_sheet $&key_area $supply_corner $temp_corner $&key_reference $&key_load"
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

Alfhiv regulation at code 16 and 10 uA
* The clocked closed loop stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear
.param code=16
.include macro.spice
vsup vsupply 0 {vdd}
.include ../spice/alfhiv.spice

vclk clksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
ven ensource 0 {vdd}
vsel selsource 0 0
rload vout 0 900k

* SETTLED START
* The corner's state from make settled. The clock watch's nodes start empty, as a running clock leaves them.
.include ../tests/cases/settled_start.spice
.ic v(xdut.xamp.idlea)=0 v(xdut.xamp.idleb)=0
.csparam state_temp={settled_temp}

.control
set num_threads=1
save v(vout) v(vsupply) i(vsup) v(xdut.xpump.xstage3.f1)
+ @m.xdut.xpump.xdriver.xpass1.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xpump.xdriver.xpass2.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xpump.xdriver.xpass3.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xpump.xdriver.xpass4.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xpump.xstage3.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
if abs($temp - state_temp) gt 1
  echo "note: the settled state is for $&state_temp C, so this run starts off its state"
end
tran 0.2n 12u 0 1n

* DRIFT OVER THE 10 US WINDOW
let vout_first = -1
let vout_last = -1
meas tran vout_first avg v(vout) from=2u to=4u
meas tran vout_last avg v(vout) from=10u to=12u
if (vout_first lt 0) | (vout_last lt 0)
  echo "error: the drift window was not measured"
  quit 1
end
let drift_mv = 1000*(vout_last - vout_first)
print drift_mv
let vout = v(vout)
let vsupply = v(vsupply)
let idd = -i(vsup)
let iload = v(vout)/900e3
let ipass = (@m.xdut.xpump.xdriver.xpass1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xpump.xdriver.xpass2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xpump.xdriver.xpass3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xpump.xdriver.xpass4.msky130_fd_pr__pfet_g5v0d10v5[id])
* The kit's PMOS reports id as a magnitude in either direction, so the reverse current is the part
* that flows while VOUT is above the flying node.
let irev = @m.xdut.xpump.xstage3.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]*(v(vout) gt v(xdut.xpump.xstage3.f1))
set filetype=binary
write regulate.raw vout vsupply idd iload ipass irev
.endc
.end

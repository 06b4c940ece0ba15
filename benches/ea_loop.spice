Alfhiv loop gain by injected tones at code 16 and 10 uA
* The clocked closed loop stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear
.param code=16
.include ../spice/alfhiv.spice

* TONES AND TIMING
* The tones are 3, 4, 5, 11, 17, 23, 31, 41 and 59 times fbase, so the window of one base period holds
* whole periods of every tone and no tone sits on a harmonic or a sum of two others. fbase must divide
* the 10 MHz clock, so the clock's ripple also fills the window with whole periods. Move fbase with the
* crossover and keep two tones on either side of it. The five upper tones, 0.85 to 2.95 MHz, find
* where the phase passes -180 deg for the gain margin.
.param fbase=50k ; tones at 150, 200, 250 and 550 kHz around the 190 to 230 kHz crossover
.param tauslow=4u ; the loop's slow tail after a load step decays with 3.0 us at fast_hot
.param tonestop={5*tauslow + 1/fbase} ; the run ends with the window
.csparam fbase={fbase}
.csparam tauslow={tauslow}
.csparam tonestop={tonestop}

* SUPPLY AND REFERENCE
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vrefsource vrefsource 0 {vref}
rref vrefsource vref 10k

* TRIM CODE
vtrim4 trim4source 0 {vdd*floor(code/16)}
vtrim3 trim3source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0source 0 {vdd*(code-2*floor(code/2))}
rtrim4 trim4source trim4 1k
rtrim3 trim3source trim3 1k
rtrim2 trim2source trim2 1k
rtrim1 trim1source trim1 1k
rtrim0 trim0source trim0 1k

* CONTROL INPUTS
vclk clksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
ven ensource 0 {vdd}
vsel selsource 0 0
rclk clksource clk 1k
ren ensource en 1k
rsel selsource sel 1k

* OUTPUT AND ELECTRODE LOADS
cout vout 0 20p
celec elec 0 1p
rload vout 0 900k

* MACRO, LOOP BROKEN AT THE AMPLIFIER'S INPUT
* The top level is repeated here so that the injection can sit between the divider's FB (with its
* filter capacitor) and the amplifier's gate. The low tones are the larger ones because the loop
* leaves the least of them at the gate.
xpump vdd 0 clk en ov pg vreg vout pump_core
xamp vdd 0 en clk vref fbamp ovtap pg ov error_amp
xdiv vdd 0 vout trim4 trim3 trim2 trim1 trim0 fbdiv ovtap vmid fb_divider
xsw vdd 0 sel vout vmid elec out_switch
binj fbamp fbdiv v =
+ 4m*sin(6.283185307*3*{fbase}*time) +
+ 3m*sin(6.283185307*4*{fbase}*time) +
+ 3m*sin(6.283185307*5*{fbase}*time) +
+ 2m*sin(6.283185307*11*{fbase}*time) +
+ 2m*sin(6.283185307*17*{fbase}*time) +
+ 2m*sin(6.283185307*23*{fbase}*time) +
+ 2m*sin(6.283185307*31*{fbase}*time) +
+ 2m*sin(6.283185307*41*{fbase}*time) +
+ 2m*sin(6.283185307*59*{fbase}*time)

* BOOST FORCED ON
* The second run pushes 0.25 uA into UPX, so XMDU conducts beyond what XMTHU sinks and the PG-raising
* mirror is on at the operating point. The 0.3 uA into V1 takes up most of what XMUZ then sinks, so
* the loop settles near its usual error instead of walking the boost pair off its balance.
.param boost=0
iupx 0 xamp.upx {boost*0.25u}
iv1 0 xamp.v1 {boost*0.3u}

* NEAR THE OPERATING POINT
.ic v(vout)=9.0 v(xpump.n2)=7.09 v(xpump.n1)=5.19 v(vreg)=2.05 v(pg)={vdd-1.09} v(xamp.v1)=0.94 v(xamp.cz)=0.94 v(xamp.idlea)=0 v(xamp.idleb)=0

.control
set num_threads=1
set filetype=binary
save v(fbdiv) v(fbamp) v(vout)
tran 0.2n $&tonestop 0 5n
let vdiv = v(fbdiv)
let vamp = v(fbamp)
let vout = v(vout)
let zero = time*0
let tone1_hz = zero + 3*fbase
let tone2_hz = zero + 4*fbase
let tone3_hz = zero + 5*fbase
let tone4_hz = zero + 11*fbase
let tone5_hz = zero + 17*fbase
let tone6_hz = zero + 23*fbase
let tone7_hz = zero + 31*fbase
let tone8_hz = zero + 41*fbase
let tone9_hz = zero + 59*fbase
let slow_tau = zero + tauslow
let tones_off = zero + tonestop
write ea_loop.raw vdiv vamp vout tone1_hz tone2_hz tone3_hz tone4_hz tone5_hz tone6_hz tone7_hz tone8_hz tone9_hz slow_tau tones_off

* BOOST ON
alterparam boost=1
reset
save v(fbdiv) v(fbamp) v(vout)
tran 0.2n $&tonestop 0 5n
let vdiv = v(fbdiv)
let vamp = v(fbamp)
let vout = v(vout)
let zero = time*0
let tone1_hz = zero + 3*fbase
let tone2_hz = zero + 4*fbase
let tone3_hz = zero + 5*fbase
let tone4_hz = zero + 11*fbase
let tone5_hz = zero + 17*fbase
let tone6_hz = zero + 23*fbase
let tone7_hz = zero + 31*fbase
let tone8_hz = zero + 41*fbase
let tone9_hz = zero + 59*fbase
let slow_tau = zero + tauslow
let tones_off = zero + tonestop
write ea_loop_boost.raw vdiv vamp vout tone1_hz tone2_hz tone3_hz tone4_hz tone5_hz tone6_hz tone7_hz tone8_hz tone9_hz slow_tau tones_off
.endc
.end

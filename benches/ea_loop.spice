Alfhiv loop gain by injected tones at code 16 and 10 uA
* The clocked closed loop stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear
.param code=16
.include ../spice/alfhiv.spice

* TONES AND TIMING
* The tones are 3, 4, 5, 11, 17, 23, 31, 41 and 59 times fbase, so the window of one base period holds
* whole periods of every tone and no tone sits on a harmonic or a sum of two others. fbase must divide
* the 10 MHz clock, so the clock's ripple also fills the window with whole periods. Move fbase with the
* crossover and keep two tones on either side of it: 50 kHz as built (150, 200, 250 and 550 kHz around
* the 170 to 230 kHz crossover), 100 kHz with the boost held on (500 kHz and 1.1 MHz around its 0.8 to
* 1.3 MHz crossover). The five upper tones find where the phase passes -180 deg for the gain margin.
* The window ends the run and begins settle_taus of the loop's slow time constants after the start.
* From the corner's settled state, two of them leave the margins within 0.03 deg and 0.02 dB of five as
* built and within 0.2 deg and 0.02 dB with the boost held on, at the three corners, and the output's
* drift over the window as built within 0.6 mV.
.param boost=0
.param fbase={boost ? 100k : 50k}
.param tauslow=4u ; the loop's slow tail after a load step decays with 3.0 us at fast_hot
.param settle_taus=2
.csparam fbase={fbase}
.csparam tauslow={tauslow}
.csparam settle_taus={settle_taus}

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
ven ensource 0 pwl(0 {vdd*settled_found} {settled_enable} {vdd*settled_found} {settled_enable+1n} {vdd})
vsel selsource 0 0
rclk clksource clk 1k
ren ensource en 1k
rsel selsource sel 1k

* OUTPUT AND ELECTRODE LOADS
cout vout 0 20p
celec elec 0 1p
rload vout 0 900k

* MACRO, LOOP BROKEN AT THE AMPLIFIER'S INPUT
* The top level is repeated with the injection between the divider's FB (with its filter capacitor)
* and the amplifier's gate, FBAMP. Its instances and nets keep the names of the macro's, so the settled
* states of regulate start this deck too. The low tones are the larger ones because the loop leaves
* the least of them at the gate.
xdut vdd 0 clk en vref trim4 trim3 trim2 trim1 trim0 sel vout elec alfhiv_loop_broken
.subckt alfhiv_loop_broken VDD VSS CLK EN VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEL VOUT ELEC
xpump VDD VSS CLK EN OV PG VREG VOUT pump_core
xamp VDD VSS EN CLK VREF FBAMP OVTAP PG OV error_amp
xdiv VDD VSS VOUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FB OVTAP VMID fb_divider
xsw VDD VSS SEL VOUT VMID ELEC out_switch
binj FBAMP FB v =
+ 4m*sin(6.283185307*3*{fbase}*time) +
+ 3m*sin(6.283185307*4*{fbase}*time) +
+ 3m*sin(6.283185307*5*{fbase}*time) +
+ 2m*sin(6.283185307*11*{fbase}*time) +
+ 2m*sin(6.283185307*17*{fbase}*time) +
+ 2m*sin(6.283185307*23*{fbase}*time) +
+ 2m*sin(6.283185307*31*{fbase}*time) +
+ 2m*sin(6.283185307*41*{fbase}*time) +
+ 2m*sin(6.283185307*59*{fbase}*time)
.ends alfhiv_loop_broken

* BOOST FORCED ON
* The second run pushes 0.25 uA into UPX, so XMDU conducts beyond what XMTHU sinks and the PG-raising
* mirror is on at the operating point. The 0.3 uA into V1 takes up most of what XMUZ then sinks, so
* the loop settles near its usual error instead of walking the boost pair off its balance.
iupx 0 xdut.xamp.upx {boost*0.25u}
iv1 0 xdut.xamp.v1 {boost*0.3u}

* SETTLED START
* The corner's own state from make settled (code 16, 10 uA), else a start from EN that ends at
* settled_origin. The clock watch's nodes start empty, as a running clock leaves them.
.param settled_load_ua=10
.include ../tests/cases/settled_start.spice
.ic v(xdut.xamp.idlea)=0 v(xdut.xamp.idleb)=0
.param tonestop={settled_origin + settle_taus*tauslow + 1/fbase}
.csparam tonestop={tonestop}

.control
set num_threads=1
set filetype=binary
* The state is picked again once settled_temp holds the run's temperature.
alterparam settled_temp=$temp
reset
echo "settled state $&settled_state of tests/cases/settled_start.spice, origin $&settled_origin s"
if settled_found lt 0.5
  echo "note: no settled state for $&settled_supply V, $temp C, VREF $&settled_reference V, $&settled_load uA, vth0 shifts $&settled_nfet and $&settled_pfet V, res_xhigh_po $&settled_sheet ohm/sq, MIM $&settled_area fF/um2 in tests/cases/settled_start.spice, starting from EN"
end
save v(xdut.fb) v(xdut.fbamp) v(vout)
tran 0.2n $&tonestop 0 5n
let vdiv = v(xdut.fb)
let vamp = v(xdut.fbamp)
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
let settle_from = zero + settled_origin
let settle_count = zero + settle_taus
let tones_off = zero + tonestop
write ea_loop.raw vdiv vamp vout tone1_hz tone2_hz tone3_hz tone4_hz tone5_hz tone6_hz tone7_hz tone8_hz tone9_hz slow_tau settle_from settle_count tones_off

* BOOST ON
alterparam boost=1
reset
echo "settled state $&settled_state of tests/cases/settled_start.spice, origin $&settled_origin s"
save v(xdut.fb) v(xdut.fbamp) v(vout)
tran 0.2n $&tonestop 0 5n
let vdiv = v(xdut.fb)
let vamp = v(xdut.fbamp)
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
let settle_from = zero + settled_origin
let settle_count = zero + settle_taus
let tones_off = zero + tonestop
write ea_loop_boost.raw vdiv vamp vout tone1_hz tone2_hz tone3_hz tone4_hz tone5_hz tone6_hz tone7_hz tone8_hz tone9_hz slow_tau settle_from settle_count tones_off
.endc
.end

Alfhiv trim search on transistors with the sequencer in Icarus through d_cosim
* The clocked closed loop stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear
.param threshold={9.0 + 0.0147}
.param search_end=85u
.param stoptime={search_end + 10u}
.csparam search_end={search_end}
.csparam run_stop={settled_origin + stoptime}
.csparam vdd_run={vdd}
.include ../spice/alfhiv.spice

* SUPPLY, REFERENCE, CLOCK AND CONTROLS
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vrefsource vrefsource 0 {vref}
rref vrefsource vref 10k
vclk clksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clksource clk 1k
ven ensource 0 pwl(0 {vdd*settled_found} {settled_enable} {vdd*settled_found} {settled_enable+1n} {vdd})
ren ensource en 1k
vsel selsource 0 0
rsel selsource sel 1k

* LOADS
cout vout 0 20p
celec elec 0 1p
rload vout 0 900k

xdut vdd 0 clk en vref trim4 trim3 trim2 trim1 trim0 sel vout elec alfhiv

* TESTER
* The compare reads VOUT through a 1 us average, which the settle count covers, against 9.000 V plus
* half of the 29.4 mV code step.
eaverage averagein 0 vout 0 1
raverage averagein average 100k
caverage average 0 10p
bcompare abovelevel 0 v = v(average) > {threshold} ? 1 : 0
vreset resetlevel 0 pwl(0 0 {settled_origin+0.3u} 0 {settled_origin+0.301u} 1)
vstart startlevel 0 pwl(0 0 {settled_origin+0.6u} 0 {settled_origin+0.601u} 1 {settled_origin+0.9u} 1 {settled_origin+0.901u} 0)

* SEQUENCER
* The sequencer's 10 MHz clock is a digital oscillator. Taken from CLK through an adc_bridge, its edges
* never reached the sequencer in this deck, although they did in a small deck without the macro.
aclock 0 clockd sequencerclock
acontrol [resetlevel startlevel abovelevel] [resetd startd aboved] levelbridge
asequencer [clockd resetd startd aboved] [code4 code3 code2 code1 code0 busybit donebit] sequencer
adrive [code4 code3 code2 code1 code0 busybit donebit] [trim4source trim3source trim2source trim1source trim0source busylevel donelevel] drivebridge
rtrim4 trim4source trim4 1k
rtrim3 trim3source trim3 1k
rtrim2 trim2source trim2 1k
rtrim1 trim1source trim1 1k
rtrim0 trim0source trim0 1k
.model sequencerclock d_osc cntl_array=[-1 1] freq_array=[10Meg 10Meg]
.model levelbridge adc_bridge in_low=0.4 in_high=0.6
.model drivebridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_sar_cosim"]

* SETTLED START AT CODE 16
* The corner's own state from make settled, else a start from EN that ends at settled_origin, where the
* post's time begins and the tester releases the sequencer's reset.
.param settled_load_ua=10
.include ../tests/cases/settled_start.spice
.ic v(xdut.xamp.idlea)=0 v(xdut.xamp.idleb)=0

.control
set num_threads=1
* The state is picked again once settled_temp holds the run's temperature.
alterparam settled_temp=$temp
reset
echo "settled state $&settled_state of tests/cases/settled_start.spice, origin $&settled_origin s"
if settled_found lt 0.5
  echo "note: no settled state for $&settled_supply V, $temp C, VREF $&settled_reference V, $&settled_load uA, vth0 shifts $&settled_nfet and $&settled_pfet V, res_xhigh_po $&settled_sheet ohm/sq, MIM $&settled_area fF/um2 in tests/cases/settled_start.spice, starting from EN"
end
save v(vout) v(average) v(abovelevel) v(busylevel) v(donelevel) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.xamp.hold) v(xdut.xamp.preset)
tran 0.2n $&run_stop 0 5n
let code = (v(trim4) gt vdd_run/2)*16 + (v(trim3) gt vdd_run/2)*8 + (v(trim2) gt vdd_run/2)*4 + (v(trim1) gt vdd_run/2)*2 + (v(trim0) gt vdd_run/2)
let vout = v(vout)
let average = v(average)
let above = v(abovelevel)
let hold = v(xdut.xamp.hold)
let preset = v(xdut.xamp.preset)
let search_end = time*0 + search_end
let vdd_level = time*0 + vdd_run
let busy = v(busylevel)
let done = v(donelevel)
set filetype=binary
write trim_cosim.raw vout average above code busy done hold preset search_end vdd_level
.endc
.end

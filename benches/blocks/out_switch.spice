* out_switch: 1 pF electrode charge and discharge at 9 V, then discharge with the pump off
.include ../../build/kit/tt.spice
.include ../../spice/out_switch.spice
.param vdd=3.3
.temp 27
.csparam supply={vdd}

* SUPPLY
VDDS VDDS 0 {vdd}
RVDD VDDS VDD 1

* PUMP OUTPUT
* The pump stand-in holds 9.0 V behind 30 kohm and is ramped down to 0.6 V from 14 to 34 us.
VPUMP PUMP 0 PWL(0 9.0 14u 9.0 34u 0.6)
RPUMP PUMP VOUTNET 30k
COUT VOUTNET 0 20p
VIOUT VOUTNET VOUT 0

* FEEDBACK DIVIDER TAP
RMIDTOP VOUTNET VMIDNET 4.5meg
RMIDBOT VMIDNET 0 4.5meg
CMIDTOP VOUTNET VMIDNET 4p
CMIDBOT VMIDNET 0 4p
VIMID VMIDNET VMID 0

* SELECT AND ELECTRODE
* SEL rises at 1 us, falls at 6 us, rises at 9 us and falls at 37 us with VOUT near 0.6 V.
VSELS SELS 0 PWL(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0 9u 0 9.001u {vdd} 37u {vdd} 37.001u 0)
RSEL SELS SEL 1k
CELEC ELEC 0 1p

xsw VDD 0 SEL VOUT VMID ELEC out_switch

.control
set num_threads=1
save v(vout) v(vmid) v(elec) v(sel) v(vdd) i(viout) i(vimid)
+ v(xsw.selb) v(xsw.selbuf) v(xsw.ncasc) v(xsw.pgate) v(xsw.pgateb) v(xsw.lsmid1) v(xsw.lsmid2)
+ v(xsw.lslow1) v(xsw.lslow2) v(xsw.pstack) v(xsw.nstack)
tran 1n 42u 0 5n

* TIMING
let half = supply/2
let elec_margin = v(elec) - 0.9*v(vout)
let charge_at = -1
let discharge_at = -1
let discharge_off_at = -1
let sel_rise = -1
let sel_fall = -1
let sel_fall_off = -1
meas tran sel_rise when v(sel)=$&half rise=1
meas tran charge_at when elec_margin=0 rise=1 from=1u
meas tran sel_fall when v(sel)=$&half fall=1
meas tran discharge_at when v(elec)=0.5 fall=1 from=6u
meas tran sel_fall_off when v(sel)=$&half fall=2
meas tran discharge_off_at when v(elec)=0.5 fall=1 from=37u
let charge_us = (charge_at - sel_rise)*1e6
let discharge_us = (discharge_at - sel_fall)*1e6
let discharge_off_us = (discharge_off_at - sel_fall_off)*1e6
let failed = (sel_rise lt 0) + (sel_fall lt 0) + (sel_fall_off lt 0)
let failed = failed + (charge_at lt 0) + (discharge_at lt 0) + (discharge_off_at lt 0)

* ELECTRODE LEVELS
let elec_high_v = -1
let elec_off_v = -1
let elec_end_v = -1
meas tran elec_high_v find v(elec) at=5.9u
meas tran elec_off_v find v(elec) at=36.9u
meas tran elec_end_v max v(elec) from=39u to=42u
let failed = failed + (elec_high_v lt 0) + (elec_off_v lt 0) + (elec_end_v lt 0)

* VMID DISTURBANCE
let vmid_error = abs(v(vmid) - v(vout)/2)
let vmid_step_v = -1
meas tran vmid_step_v max vmid_error from=0.5u to=14u
let failed = failed + (vmid_step_v lt 0)

* IDLE CURRENT
* The VIOUT and VIMID meters carry the block current alone, the divider hangs on VOUTNET.
let idle_high = -1
let idle_low = -1
let vmid_load = -1
meas tran idle_high avg i(viout) from=5.5u to=5.9u
meas tran idle_low avg i(viout) from=8.5u to=8.9u
meas tran vmid_load avg i(vimid) from=8.5u to=8.9u
let idle_high_ua = 1e6*abs(idle_high)
let idle_low_ua = 1e6*abs(idle_low)
let idle_ua = idle_high_ua*(idle_high_ua ge idle_low_ua) + idle_low_ua*(idle_high_ua lt idle_low_ua)
let vmid_ua = 1e6*abs(vmid_load)
let failed = failed + (vmid_load eq -1)

* GATE OXIDE
let gnd = 0*time
let vdd = v(vdd)
let vout = v(vout)
let vmid = v(vmid)
let elec = v(elec)
let sel = v(sel)
let selb = v(xsw.selb)
let selbuf = v(xsw.selbuf)
let ncasc = v(xsw.ncasc)
let pgate = v(xsw.pgate)
let pgateb = v(xsw.pgateb)
let lsmid1 = v(xsw.lsmid1)
let lsmid2 = v(xsw.lsmid2)
let lslow1 = v(xsw.lslow1)
let lslow2 = v(xsw.lslow2)
let pstack = v(xsw.pstack)
let nstack = v(xsw.nstack)
set gates = ( sel sel sel selb selb selb vdd vdd vmid vmid pgateb pgateb pgate pgate )
set gates = ( $gates vmid vmid vmid vmid ncasc ncasc ncasc ncasc ncasc selbuf selbuf selb selb )
set gates = ( $gates pgate pgate vmid vmid ncasc ncasc ncasc selb selb )
set others = ( selb vdd gnd selbuf vdd gnd ncasc vmid ncasc vdd pgate vout pgateb vout )
set others = ( $others lsmid1 pgate lsmid2 pgateb lsmid1 lslow1 gnd lsmid2 lslow2 lslow1 gnd lslow2 gnd )
set others = ( $others pstack vout elec pstack elec nstack gnd nstack gnd )
let gate_oxide_v = 0
let pair = 1
foreach gate $gates
  let oxide = vecmax(abs($gate - $others[$&pair]))
  if oxide gt gate_oxide_v
    let gate_oxide_v = oxide
    set worst_pair = ( $gate $others[$&pair] )
  end
  let pair = pair + 1
end
echo "worst gate oxide across $worst_pair"

print charge_us discharge_us discharge_off_us vmid_step_v gate_oxide_v idle_ua vmid_ua
print elec_high_v elec_off_v elec_end_v failed
if failed gt 0
  echo "error: a measurement failed"
end
.endc
.end

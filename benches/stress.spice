Alfhiv device stress at code 31 over power-up, clock loss and electrode switching
* The clocked closed loop stalls with the default trapezoidal integration, so this deck uses gear.
.option method=gear
.param code=31
.param phase=1
.include macro.spice
.include ../spice/alfhiv.spice

* EN is tied to VDD in both phases. Phase 1 ramps VDD in 1 us with CLK already running.
* Phase 2 ramps it in 10 us, starts CLK 30 us late, switches SEL as the pump starts, releases
* the load from 10 to 1 uA for 5 us, stops CLK for 20 us and switches SEL again as it returns.
vsup vsupply 0 pwl(0 0 {(2-phase)*1u + (phase-1)*10u} {vdd})
vclkfirst clkfirst 0 pulse(0 {vdd} {(2-phase)*0 + (phase-1)*30u} 1n 1n 49n 100n {(2-phase)*1000 + (phase-1)*220})
vclkagain clksource clkfirst pulse(0 {vdd} {(2-phase)*1 + (phase-1)*72u} 1n 1n 49n 100n)
ven ensource vsupply 0
vsel selsource 0 pwl(0 0 {(2-phase)*10u + (phase-1)*33u} 0 {(2-phase)*10.001u + (phase-1)*33.001u} {vdd} 71u {vdd} 71.001u 0 74u 0 74.001u {vdd})
rload vout 0 900k
irelease vout 0 pwl(0 0 45u 0 45.001u {-(phase-1)*9u} 50u {-(phase-1)*9u} 50.001u 0)

.control
set num_threads=1
set filetype=binary
* A 5 ns largest step, as in the other clocked benches: against 1 ns every figure at the three
* corners moved by 16 mV or less and each run took about a third less CPU.
tran 1n 20u 0 5n uic
linearize
write stress_power.raw
alterparam phase=2
reset
* The sequence keeps reltol 1e-3. At 3e-3 the run at slow_cold stopped on a time step too small in the
* divider's tree as the pump started after the preset.
tran 1n 87u 0 5n uic
linearize
write stress.raw
.endc
.end

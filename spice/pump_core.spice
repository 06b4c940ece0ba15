.subckt pump_core VDD VSS CLK EN OV PG VREG VOUT

* CLOCK DRIVER
XDRIVER VDD VSS CLK EN OV PG VREG PA PB clk_driver

* STAGES
XSTAGE1 VDD N1 PA PB VSS cp_stage
XSTAGE2 N1 N2 PA PB VSS cp_stage
XSTAGE3 N2 VOUT PA PB VSS cp_stage

* WIRE LOADS
* Estimated routing capacitance until the layout is extracted.
CWIREN1 N1 VSS 50f
CWIREN2 N2 VSS 50f
CWIREOUT VOUT VSS 80f
CWIREREG VREG VSS 100f
CWIREPA PA VSS 60f
CWIREPB PB VSS 60f

.ends pump_core

.include cp_stage.spice
.include clk_driver.spice

.subckt pump_core VDD VSS CLK EN OV PG VREG VOUT

* CLOCK DRIVER
XDRIVER VDD VSS CLK EN OV PG VREG PA PB clk_driver

* STAGES
XSTAGE1 VDD N1 PA PB VSS cp_stage
XSTAGE2 N1 N2 PA PB VSS cp_stage
XSTAGE3 N2 VOUT PA PB VSS cp_stage

* PARASITICS
* No wire loads here: the core is drawn, and its extracted netlist carries the routing and plate capacitance.

.ends pump_core

.include cp_stage.spice
.include clk_driver.spice

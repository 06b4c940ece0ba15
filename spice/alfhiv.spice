.subckt alfhiv VDD VSS CLK EN VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEL VOUT ELEC

* PUMP AND REGULATION
xpump VDD VSS CLK EN OV PG VREG VOUT pump_core
xamp VDD VSS EN CLK VREF FB OVTAP PG OV error_amp
xdiv VDD VSS VOUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FB OVTAP VMID fb_divider

* ELECTRODE
xsw VDD VSS SEL VOUT VMID ELEC out_switch

.ends alfhiv

.include pump_core.spice
.include error_amp.spice
.include fb_divider.spice
.include out_switch.spice

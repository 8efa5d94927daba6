* Test netlist for cap_report: another cell, no dac_array
.subckt dac_reset VTOP VX VH VCM RST VDD VSS
C1 VTOP VSS 10f
.ends dac_reset

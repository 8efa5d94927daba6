* Test netlist for cap_report: cut off in the middle of the array
.subckt dac_array VTOP VX B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BX VREFN VSS
C9 VTOP B9 2400f
C8 VTOP B8 1200f
C7 VTOP B7 6

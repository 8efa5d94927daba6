* Test netlist for cap_report: dac_array without its VREFN port
.subckt dac_array VTOP VX B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BX VSS
C9 VTOP B9 2400f
C3 VX B3 600f
XCS VX VTOP cap_cmim w=7.23u l=7.23u
.ends dac_array

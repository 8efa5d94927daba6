* dac_array whose second unit lost its size
.subckt dac_array VTOP VX B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BX VREFN VSS
X0 VTOP B9 cap_cmim l=7u w=7u
X1 VTOP B9 cap_cmim
X2 VX VTOP cap_cmim l=7.345u w=7.345u
.ends

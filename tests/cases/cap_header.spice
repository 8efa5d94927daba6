* Test corner for cap_report: cap_cmim as an ideal area capacitor of 1.5 fF/um2, no kit needed
.temp 27
.subckt cap_cmim PLUS MINUS w=7u l=7u
C1 PLUS MINUS {1.5e-3*w*l}
.ends cap_cmim

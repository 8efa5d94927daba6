* agree search tests: every block and buffer as an empty stub, so nothing comes from ip/ or the kit
.subckt dac_array VTOP VX B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BX VREFN VSS
.ends dac_array
.subckt dac_reset VTOP VX VH VCM RST VDD VSS
.ends dac_reset
.subckt dac_drivers B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BX
+ PG10 PG9 PG8 PG7 PG6 PG5 PG4 PG3 PG2 PG1 PG0
+ NG10 NG9 NG8 NG7 NG6 NG5 NG4 NG3 NG2 NG1 NG0
+ VREFP VREFN VDD VSS
.ends dac_drivers
.subckt bootswitch VIN B9 B8 B7 B6 B5 B4 BX SMP VDD VSS
.ends bootswitch
.subckt preamp INP INN OUTP OUTN IBIAS VDD VSS
.ends preamp
.subckt latch INP INN CLKC CMP VDD VSS
.ends latch
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_buf_2 X A VDD VSS
.ends
.subckt sg13g2_buf_4 X A VDD VSS
.ends

* Plasar converter core: DAC, front end, comparator and SAR logic
* The testbench includes sar_io: d_cosim in ip/, or kit cells for the power testbench.

.include dac_array.spice
.include dac_reset.spice
.include dac_drivers.spice
.include bootswitch.spice
.include preamp.spice
.include latch.spice

.subckt plasar_core VIN VREFP VREFN VCM IBIAS CLK RST_N
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 EOC VDD VSS

* logic and its buffers
XIO CLK RST_N CMP SMP RST CLKC
+ PG10 PG9 PG8 PG7 PG6 PG5 PG4 PG3 PG2 PG1 PG0
+ NG10 NG9 NG8 NG7 NG6 NG5 NG4 NG3 NG2 NG1 NG0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 EOC VDD VSS sar_io

* DAC
XDRV B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BX
+ PG10 PG9 PG8 PG7 PG6 PG5 PG4 PG3 PG2 PG1 PG0
+ NG10 NG9 NG8 NG7 NG6 NG5 NG4 NG3 NG2 NG1 NG0
+ VREFP VREFN VDD VSS dac_drivers
XARR VTOP VX B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BX VREFN VSS dac_array

* sampling
XBOOT VIN B9 B8 B7 B6 B5 B4 BX SMP VDD VSS bootswitch
XRST VTOP VX VH VCM RST VDD VSS dac_reset

* comparator
XPRE VTOP VH OUTP OUTN IBIAS CLKC RST VDD VSS preamp
XLAT OUTP OUTN CLKC CMP VDD VSS latch

* estimated wire loads between blocks
XCW_VTOP VTOP VSS cparasitic c=10f
XCW_VX VX VSS cparasitic c=3f
XCW_VH VH VSS cparasitic c=10f
XCW_OUTP OUTP VSS cparasitic c=5f
XCW_OUTN OUTN VSS cparasitic c=5f
XCW_CMP CMP VSS cparasitic c=5f
XCW_VIN VIN VSS cparasitic c=20f
.ends plasar_core

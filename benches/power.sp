* power: supply and reference current of the whole converter at 1 MS/s
* the SAR logic as synthesised kit cells at transistor level (make cells)
.include ../build/cells/sar_io_cells.spice
.include ../ip/plasar_core.spice

VDD vdd_source 0 {vdd}
RDD vdd_source vdd 1
* supply decoupling beside the macro
CDEC vdd 0 100p
VREFP vrefp_source 0 {vref}
RREFP vrefp_source vrefp 20
VREFN vrefn_source 0 0
RREFN vrefn_source vrefn 20
VCM vcm_source 0 {0.45 + 0}
RCM vcm_source vcm 1k
IBIAS ibias 0 10u
RBIAS ibias 0 10meg

VCLK clk_source 0 PULSE(0 {vdd} 10n 1n 1n 30.25n 62.5n)
RCLK clk_source clk 50
VRSTN rst_n_source 0 PWL(0 0 228.75n 0 229.75n {vdd})
RRSTN rst_n_source rst_n 50

* mid-scale input, where the most plates switch
VSRC vsrc 0 {511.5*vref/1024}
RIN vsrc vin 1k

XCORE vin vrefp vrefn vcm ibias clk rst_n
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vdd 0 plasar_core

CD9 dout9 0 10f
CD8 dout8 0 10f
CD7 dout7 0 10f
CD6 dout6 0 10f
CD5 dout5 0 10f
CD4 dout4 0 10f
CD3 dout3 0 10f
CD2 dout2 0 10f
CD1 dout1 0 10f
CD0 dout0 0 10f
CEOC eoc 0 10f

* solver tolerances
* With the default abstol and vntol the run stopped with "timestep too small"
* at a rising clock edge, where many kit-cell flops switch at once. 0.1 nA and
* 10 uV are far below what an average of tens of microamps needs.
.option abstol=1e-10 vntol=1e-5 chgtol=1e-15

* one whole conversion after the first
* The input is constant, so every conversion draws the same charge, and one
* is enough. The kit-cell logic makes this the slowest run of the sign-off.
.tran 0.5n 2.27u
.meas tran i_vdd AVG i(VDD) from=1260.5n to=2260.5n
.meas tran i_vrefp AVG i(VREFP) from=1260.5n to=2260.5n
.meas tran i_vcm AVG i(VCM) from=1260.5n to=2260.5n
.meas tran i_total_ua param='(abs(i_vdd) + abs(i_vrefp) + abs(i_vcm))*1e6'
.meas tran i_vdd_ua param='-i_vdd*1e6'
.meas tran i_vrefp_ua param='-i_vrefp*1e6'
.end

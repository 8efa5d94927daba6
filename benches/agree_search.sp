* agree search point: one DC input converted twice after reset, the second judged
* benches/agree_search.py fills in the @...@ fields and runs one copy per point.
.include "@HEADER@"
.include "@NETLIST@"
.include "@CORE@"

.param vin_lsb=@VIN_LSB@
.param lsb={vref/1024}

* supplies and references
VDD vdd_source 0 {vdd}
RDD vdd_source vdd 1
VREFP vrefp_source 0 {vref}
RREFP vrefp_source vrefp 20
VREFN vrefn_source 0 0
RREFN vrefn_source vrefn 20
VCM vcm_source 0 {0.45 + 0}
RCM vcm_source vcm 1k
IBIAS ibias 0 10u
RBIAS ibias 0 10meg

* clock and reset as in conv: RST_N is released on the falling edge at 228.75 ns
VCLK clk_source 0 PULSE(0 {vdd} 10n 1n 1n 30.25n 62.5n)
RCLK clk_source clk 50
VRSTN rst_n_source 0 PWL(0 0 228.75n 0 229.75n {vdd})
RRSTN rst_n_source rst_n 50

* input
VSRC vsrc 0 {vin_lsb*lsb}
RIN vsrc vin 1k

XCORE vin vrefp vrefn vcm ibias clk rst_n
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vdd 0 plasar_core

* output loads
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

.control
set num_threads=1
save vsrc eoc dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ xcore.rst xcore.vtop xcore.vh xcore.b9 xcore.b8 xcore.b7 xcore.b6 xcore.b5
+ xcore.b4 xcore.b3 xcore.b2 xcore.b1 xcore.b0
* Same step limit as conv, which needed it at slow_hot.
tran 0.5n @STOP@ 0 2n
linearize
let rst = v(xcore.rst)
let vtop = v(xcore.vtop)
let vh = v(xcore.vh)
let b9 = v(xcore.b9)
let b8 = v(xcore.b8)
let b7 = v(xcore.b7)
let b6 = v(xcore.b6)
let b5 = v(xcore.b5)
let b4 = v(xcore.b4)
let b3 = v(xcore.b3)
let b2 = v(xcore.b2)
let b1 = v(xcore.b1)
let b0 = v(xcore.b0)
set wr_singlescale
set wr_vecnames
wrdata agree.txt vsrc rst eoc vtop vh b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end

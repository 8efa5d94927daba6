* conv: whole converter at DC inputs, codes judged by conv_codes.py
.include ../ip/sar_io.spice
.include ../ip/plasar_core.spice

* inputs in LSB, less the half: first after reset, eight judged, two full-scale steps
.param k0=65 k1=65 k2=194 k3=324 k4=456 k5=582 k6=713 k7=845 k8=958 k9=65 k10=958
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

* clock and reset: RST_N is released on the falling edge at 228.75 ns
VCLK clk_source 0 PULSE(0 {vdd} 10n 1n 1n 30.25n 62.5n)
RCLK clk_source clk 50
VRSTN rst_n_source 0 PWL(0 0 228.75n 0 229.75n {vdd})
RRSTN rst_n_source rst_n 50

* input: each value is set half a conversion ahead of its sampling instant
VSRC vsrc 0 PWL(0 {(k0+0.5)*lsb}
+ 822.5n {(k0+0.5)*lsb} 823.5n {(k1+0.5)*lsb} 1822.5n {(k1+0.5)*lsb} 1823.5n {(k2+0.5)*lsb}
+ 2822.5n {(k2+0.5)*lsb} 2823.5n {(k3+0.5)*lsb} 3822.5n {(k3+0.5)*lsb} 3823.5n {(k4+0.5)*lsb}
+ 4822.5n {(k4+0.5)*lsb} 4823.5n {(k5+0.5)*lsb} 5822.5n {(k5+0.5)*lsb} 5823.5n {(k6+0.5)*lsb}
+ 6822.5n {(k6+0.5)*lsb} 6823.5n {(k7+0.5)*lsb} 7822.5n {(k7+0.5)*lsb} 7823.5n {(k8+0.5)*lsb}
+ 8822.5n {(k8+0.5)*lsb} 8823.5n {(k9+0.5)*lsb} 9822.5n {(k9+0.5)*lsb} 9823.5n {(k10+0.5)*lsb})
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
save vsrc eoc dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ xcore.rst xcore.vtop xcore.vx xcore.vh
* A 2 ns step limit, because a slow_hot mismatch sample stopped with "timestep
* too small" in a decision without it.
tran 0.5n 11.25u 0 2n
linearize
let rst = v(xcore.rst)
let vtop = v(xcore.vtop)
let vx = v(xcore.vx)
let vh = v(xcore.vh)
set wr_singlescale
set wr_vecnames
wrdata conv.txt vsrc rst eoc vtop vx vh dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end

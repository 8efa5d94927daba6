* fast_hot
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.option seed=1 method=gear reltol=1e-4
.temp 125
.param vdd=1.32 vref=0.9
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../ip/dac_array.spice
.include ../ip/dac_reset.spice

* supplies and references
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
VREFNS vrefns 0 0
RREFN vrefns vrefn 20
VCMS vcms 0 {0.45 + 0}
RCM vcms vcm 1k

* reset clock through a kit buffer, RST falls at 200 ns
VRSTI rsti 0 pwl(0 {vdd} 200n {vdd} 201n 0)
XBRST rst rsti vdd 0 sg13g2_buf_4

* plates sampled at VREF, then the first trial code 10 0000 0000 at 250 ns
VB9 b9s 0 {vref}
RB9 b9s b9 20
VBM bms 0 pwl(0 {vref} 250n {vref} 251n 0)
RB8 bms b8 20
RB7 bms b7 20
RB6 bms b6 20
RB5 bms b5 20
RB4 bms b4 20
RBX bms bx 20
RB3 vrefns b3 20
RB2 vrefns b2 20
RB1 vrefns b1 20
RB0 vrefns b0 20

XARR vtop vx b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bx vrefn 0 dac_array
XRST vtop vx vh vcm rst 0 dac_reset

* second copy sampled at the highest judged input, 959.5 LSB (0.8433 V)
VB9K b9ks 0 {959.5*vref/1024}
RB9K b9ks b9k 20
VBMK bmks 0 pwl(0 {959.5*vref/1024} 250n {959.5*vref/1024} 251n 0)
RB8K bmks b8k 20
RB7K bmks b7k 20
RB6K bmks b6k 20
RB5K bmks b5k 20
RB4K bmks b4k 20
RBXK bmks bxk 20
VB9T b9kt b9k pwl(0 0 250n 0 251n {vref - 959.5*vref/1024})
XARRK vtopk vxk b9kt b8k b7k b6k b5k b4k b3 b2 b1 b0 bxk vrefn 0 dac_array
VCMSK vcmsk 0 {0.45 + 0}
RCMK vcmsk vcmk 1k
XRSTK vtopk vxk vhk vcmk rst 0 dac_reset

* preamp-like gate load on both inputs
ITAIL vdd tail 10u
XPL1 dl1 vtop tail tail sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPL2 dl2 vh tail tail sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
RL1 dl1 0 20k
RL2 dl2 0 20k

.tran 0.1n 900n
.control
save v(vtop) v(vh) v(vtopk)
run

let lsb = 0.9/1024
let top0 = -1e30
let top1 = -1e30
let top2 = -1e30
let top3 = -1e30
let topk1 = -1e30
let topk2 = -1e30
meas tran top0 find v(vtop) at=245n
meas tran top1 find v(vtop) at=260n
meas tran top2 find v(vtop) at=322.5n
meas tran top3 find v(vtop) at=885n
meas tran topk1 find v(vtopk) at=260n
meas tran topk2 find v(vtopk) at=322.5n
if top0 < -1e29 or top1 < -1e29 or top2 < -1e29 or top3 < -1e29 or topk1 < -1e29 or topk2 < -1e29
  echo "error: a measurement failed"
  quit 1
end

* the trial step is 32 Co of 0.9 V, which gives the plate-to-VTOP gain
let gain = 2*(top0 - top1)/0.9
let vtop_trial = top1
let leak_lsb = (top2 - top1)/gain/lsb
let leak_10_lsb = (top3 - top1)/gain/lsb
let vtop_k959 = topk1
let leak_k959_lsb = (topk2 - topk1)/gain/lsb
echo "gain = $&gain"
echo "vtop_trial = $&vtop_trial"
echo "leak_lsb = $&leak_lsb"
echo "leak_10_lsb = $&leak_10_lsb"
echo "vtop_k959 = $&vtop_k959"
echo "leak_k959_lsb = $&leak_k959_lsb"
.endc
.end

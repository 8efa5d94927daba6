* Tracking of bootswitch and dac_reset on the DAC array, sampled charge error
.include ../ip/dac_array.spice
.include ../ip/dac_reset.spice
.include ../ip/bootswitch.spice

* RST is low for the first 50 ns, so the gate booster of dac_reset charges as
* it does in the converter's reset.
* Cycle 0 starts at 200 ns (62.5 ns cycles). RST falls at cycle 2 rising
* (325 ns) and SMP at cycle 2 falling (356.25 ns). At cycle 3 rising
* (387.5 ns) every MSB plate and CX is driven to the final input of its case,
* so VTOP returns near VH and the preamp pair stays balanced. VTOP - VH at
* 420 ns is then the sampling error times the gain, against copies that
* tracked a constant input for 320 ns. One of them is read 10 mV high, which
* gives the gain.
.param tc=62.5n t0=200n

* supplies and references
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
VREFNS vrefn 0 0

* one sampling front end on its own array
.subckt tcase vins smpi rsti pre read vdd vrefn diff
+ params: p9=0 p8=0 p7=0 p6=0 p5=0 p4=0 px=0 pr=0.84
RIN vins vin 1k
VCMS vcms 0 {0.45 + 0}
RCM vcms vcm 1k
XBSMP smp smpi vdd 0 sg13g2_buf_4
XBRST rst rsti vdd 0 sg13g2_buf_4
XBOOT vin b9 b8 b7 b6 b5 b4 bx smp vdd 0 bootswitch
XRST vtop vx vh vcm rst vdd 0 dac_reset
XARR vtop vx b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bx vrefn 0 dac_array
RB3 vrefn b3 20
RB2 vrefn b2 20
RB1 vrefn b1 20
RB0 vrefn b0 20

* last code of the previous conversion, released at cycle 15 falling
VP9 l9 0 {p9}
VP8 l8 0 {p8}
VP7 l7 0 {p7}
VP6 l6 0 {p6}
VP5 l5 0 {p5}
VP4 l4 0 {p4}
VPX lx 0 {px}
SP9 b9 l9 pre 0 drv
SP8 b8 l8 pre 0 drv
SP7 b7 l7 pre 0 drv
SP6 b6 l6 pre 0 drv
SP5 b5 l5 pre 0 drv
SP4 b4 l4 pre 0 drv
SPX bx lx pre 0 drv

* readout level
VPR lr 0 {pr}
SR9 b9 lr read 0 drv
SR8 b8 lr read 0 drv
SR7 b7 lr read 0 drv
SR6 b6 lr read 0 drv
SR5 b5 lr read 0 drv
SR4 b4 lr read 0 drv
SRX bx lr read 0 drv

* preamp-like gate load, a pair sized as the preamp's
ITAIL vdd tail 18.75u
XPL1 dl1 vtop tail tail sg13_lv_pmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u
XPL2 dl2 vh tail tail sg13_lv_pmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u
RL1 dl1 0 50k
RL2 dl2 0 50k

EDIFF diff 0 vtop vh 1
.ends tcase
.model drv sw vt=0.5 vh=0.1 ron=20 roff=1e12

* clocks: cycle-map timing, and a long-tracking variant for the references
VSMP smps 0 pulse(0 {vdd} {t0} 1n 1n {2.5*tc - 1n} 1u)
VRST rsts 0 pwl(0 {vdd} 50n {vdd} 51n 0 {t0} 0 {t0 + 1n} {vdd} {t0 + 2*tc} {vdd} {t0 + 2*tc + 1n} 0)
VSMPL smpl 0 pulse(0 {vdd} 5n 1n 1n {t0 + 2.5*tc - 6n} 1u)
VRSTL rstl 0 pwl(0 0 50n 0 51n {vdd} {t0 + 2*tc} {vdd} {t0 + 2*tc + 1n} 0)
VPRE pre 0 pwl(0 1 {t0 - 0.5*tc} 1 {t0 - 0.5*tc + 0.1n} 0)
VREAD read 0 pwl(0 0 {t0 + 3*tc} 0 {t0 + 3*tc + 0.1n} 1)
VOFF off 0 0

* rising step 0 to 0.84 V after code 0
VINA vina 0 pwl(0 0 {t0} 0 {t0 + 1n} 0.84)
XA vina smps rsts pre read vdd vrefn da tcase

* falling step 0.84 to 0.06 V after code 955 (B6 and BX low)
VIND vind 0 pwl(0 0.84 {t0} 0.84 {t0 + 1n} 0.06)
XD vind smps rsts pre read vdd vrefn dd tcase p9=0.9 p8=0.9 p7=0.9 p5=0.9 p4=0.9 pr=0.06

* rising step of 128 LSB, the step between the converter testbench's DC inputs
VING ving 0 pwl(0 {0.84 - 0.1125} {t0} {0.84 - 0.1125} {t0 + 1n} 0.84)
XG ving smps rsts pre read vdd vrefn dg tcase p9={0.84 - 0.1125} p8={0.84 - 0.1125}
+ p7={0.84 - 0.1125} p6={0.84 - 0.1125} p5={0.84 - 0.1125} p4={0.84 - 0.1125} px={0.84 - 0.1125}

* settled references
VINH vinh 0 0.84
XH vinh smpl rstl off read vdd vrefn dh tcase
VINL vinl 0 0.06
XL vinl smpl rstl off read vdd vrefn dl tcase pr=0.06
XK vinh smpl rstl off read vdd vrefn dk tcase pr=0.85

* input falls 2 ns after SMP falls, which is allowed
VINE vine 0 pwl(0 0.84 {t0 + 2.5*tc + 2n} 0.84 {t0 + 2.5*tc + 3n} 0.06)
XE vine smpl rstl off read vdd vrefn de tcase

* input falls at the sampling instant while SMP is still high, which is not allowed
VINF vinf 0 pwl(0 0.84 {t0 + 2*tc} 0.84 {t0 + 2*tc + 1n} 0.06)
XF vinf smpl rstl off read vdd vrefn df tcase

.tran 0.1n 430n
.control
save v(da) v(dd) v(dg) v(dh) v(dl) v(de) v(df) v(dk)
run

let lsb = 0.9/1024
let va = -1e30
let vd = -1e30
let vh = -1e30
let vl = -1e30
let ve = -1e30
let vf = -1e30
let vg = -1e30
let vk = -1e30
meas tran va find v(da) at=420n
meas tran vd find v(dd) at=420n
meas tran vh find v(dh) at=420n
meas tran vl find v(dl) at=420n
meas tran ve find v(de) at=420n
meas tran vf find v(df) at=420n
meas tran vg find v(dg) at=420n
meas tran vk find v(dk) at=420n
if va < -1e29 or vd < -1e29 or vh < -1e29 or vl < -1e29 or ve < -1e29 or vf < -1e29 or vg < -1e29 or vk < -1e29
  echo "error: a measurement failed"
  quit 1
end

* VTOP - VH falls as the sampled input rises, so its error is (reference - case)/gain
let gain = (vk - vh)/0.01
let track_rise_err_lsb = (vh - va)/gain/lsb
let track_fall_err_lsb = (vl - vd)/gain/lsb
let track_err_lsb = track_rise_err_lsb
if abs(track_fall_err_lsb) > abs(track_rise_err_lsb)
  let track_err_lsb = track_fall_err_lsb
end
let track_128_err_lsb = (vh - vg)/gain/lsb
let hold_fall_err_lsb = (vh - ve)/gain/lsb
let early_fall_err_lsb = (vh - vf)/gain/lsb
echo "gain = $&gain"
echo "track_rise_err_lsb = $&track_rise_err_lsb"
echo "track_fall_err_lsb = $&track_fall_err_lsb"
echo "track_err_lsb = $&track_err_lsb"
echo "track_128_err_lsb = $&track_128_err_lsb"
echo "hold_fall_err_lsb = $&hold_fall_err_lsb"
echo "early_fall_err_lsb = $&early_fall_err_lsb"
.endc
.end

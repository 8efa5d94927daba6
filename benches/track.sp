* Tracking of bootswitch and dac_reset on the DAC array, sampled charge error
.include ../ip/dac_array.spice
.include ../ip/dac_reset.spice
.include ../ip/bootswitch.spice
.include ../ip/dac_drivers.spice
.include ../ip/preamp.spice
.include ../ip/latch.spice

* Cycle 0 starts at 200 ns (62.5 ns cycles). RST falls at cycle 2 rising
* (325 ns) and SMP at cycle 2 falling (356.25 ns). The drivers hold the last
* code of the previous conversion until cycle 15 falling (168.75 ns), float the
* MSB plates through tracking, and at cycle 3 rising (387.5 ns) drive a readout
* code near the case's input, so VTOP returns near VH and the preamp pair stays
* balanced. VTOP - VH at 418.5 ns, just before CLKC first rises for the bit-9
* decision, is then the sampling error times the gain, against copies that
* tracked a constant input for 320 ns with the same readout code. One copy
* tracks 10 mV lower, which gives the gain.
*
* Readout codes of the MSB bank, in 64ths of VREF: 60 (0.8438 V) for the 0.84 V
* cases and 4 (0.0563 V) for the 0.06 V cases.
.param tc=62.5n t0=200n

* supplies and references
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
VREFPS vrefps 0 {vref}
RREFP vrefps vrefp 20
VREFNS vrefns 0 0
RREFN vrefns vrefn 20

* one sampling front end on its own array and drivers
* p9..px is the code held before tracking, until toff; r9..rx the readout code
* from cycle 3. Plates of a 1 go to VREFP, of a 0 to VREFN.
.subckt tcase vins smpi rsti clkci vdd vrefp vrefn diff
+ params: p9=0 p8=0 p7=0 p6=0 p5=0 p4=0 px=0 r9=1 r8=1 r7=1 r6=1 r5=0 r4=0 rx=0 toff=168.75n
RIN vins vin 1k
VCMS vcms 0 {0.45 + 0}
RCM vcms vcm 1k
XBSMP smp smpi vdd 0 sg13g2_buf_4
XBRST rst rsti vdd 0 sg13g2_buf_4
XBOOT vin b9 b8 b7 b6 b5 b4 bx smp vdd 0 bootswitch
XRST vtop vx vh vcm rst vdd 0 dac_reset
XARR vtop vx b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bx vrefn 0 dac_array

* driver gates through kit buffers, as from the logic
VP9 pg9i 0 pwl(0 {vdd*(1 - p9)} {toff} {vdd*(1 - p9)} {toff + 0.2n} {vdd} 387.5n {vdd} 387.7n {vdd*(1 - r9)})
VN9 ng9i 0 pwl(0 {vdd*(1 - p9)} {toff} {vdd*(1 - p9)} {toff + 0.2n} 0 387.5n 0 387.7n {vdd*(1 - r9)})
VP8 pg8i 0 pwl(0 {vdd*(1 - p8)} {toff} {vdd*(1 - p8)} {toff + 0.2n} {vdd} 387.5n {vdd} 387.7n {vdd*(1 - r8)})
VN8 ng8i 0 pwl(0 {vdd*(1 - p8)} {toff} {vdd*(1 - p8)} {toff + 0.2n} 0 387.5n 0 387.7n {vdd*(1 - r8)})
VP7 pg7i 0 pwl(0 {vdd*(1 - p7)} {toff} {vdd*(1 - p7)} {toff + 0.2n} {vdd} 387.5n {vdd} 387.7n {vdd*(1 - r7)})
VN7 ng7i 0 pwl(0 {vdd*(1 - p7)} {toff} {vdd*(1 - p7)} {toff + 0.2n} 0 387.5n 0 387.7n {vdd*(1 - r7)})
VP6 pg6i 0 pwl(0 {vdd*(1 - p6)} {toff} {vdd*(1 - p6)} {toff + 0.2n} {vdd} 387.5n {vdd} 387.7n {vdd*(1 - r6)})
VN6 ng6i 0 pwl(0 {vdd*(1 - p6)} {toff} {vdd*(1 - p6)} {toff + 0.2n} 0 387.5n 0 387.7n {vdd*(1 - r6)})
VP5 pg5i 0 pwl(0 {vdd*(1 - p5)} {toff} {vdd*(1 - p5)} {toff + 0.2n} {vdd} 387.5n {vdd} 387.7n {vdd*(1 - r5)})
VN5 ng5i 0 pwl(0 {vdd*(1 - p5)} {toff} {vdd*(1 - p5)} {toff + 0.2n} 0 387.5n 0 387.7n {vdd*(1 - r5)})
VP4 pg4i 0 pwl(0 {vdd*(1 - p4)} {toff} {vdd*(1 - p4)} {toff + 0.2n} {vdd} 387.5n {vdd} 387.7n {vdd*(1 - r4)})
VN4 ng4i 0 pwl(0 {vdd*(1 - p4)} {toff} {vdd*(1 - p4)} {toff + 0.2n} 0 387.5n 0 387.7n {vdd*(1 - r4)})
VPX pgxi 0 pwl(0 {vdd*(1 - px)} {toff} {vdd*(1 - px)} {toff + 0.2n} {vdd} 387.5n {vdd} 387.7n {vdd*(1 - rx)})
VNX ngxi 0 pwl(0 {vdd*(1 - px)} {toff} {vdd*(1 - px)} {toff + 0.2n} 0 387.5n 0 387.7n {vdd*(1 - rx)})
XBP9 pg9 pg9i vdd 0 sg13g2_buf_4
XBN9 ng9 ng9i vdd 0 sg13g2_buf_4
XBP8 pg8 pg8i vdd 0 sg13g2_buf_2
XBN8 ng8 ng8i vdd 0 sg13g2_buf_2
XBP7 pg7 pg7i vdd 0 sg13g2_buf_1
XBN7 ng7 ng7i vdd 0 sg13g2_buf_1
XBP6 pg6 pg6i vdd 0 sg13g2_buf_1
XBN6 ng6 ng6i vdd 0 sg13g2_buf_1
XBP5 pg5 pg5i vdd 0 sg13g2_buf_1
XBN5 ng5 ng5i vdd 0 sg13g2_buf_1
XBP4 pg4 pg4i vdd 0 sg13g2_buf_1
XBN4 ng4 ng4i vdd 0 sg13g2_buf_1
XBPX pgx pgxi vdd 0 sg13g2_buf_1
XBNX ngx ngxi vdd 0 sg13g2_buf_1
* LSB bank at VREFN throughout
XBLSB lsbg vdd vdd 0 sg13g2_buf_1
XDRV b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bx
+ pgx pg9 pg8 pg7 pg6 pg5 pg4 lsbg lsbg lsbg lsbg
+ ngx ng9 ng8 ng7 ng6 ng5 ng4 lsbg lsbg lsbg lsbg
+ vrefp vrefn vdd 0 dac_drivers

* comparator as in the converter
IBIAS ibias 0 10u
RBIAS ibias 0 10meg
XPRE vtop vh outp outn ibias clkc rst vdd 0 preamp
XBCLKC clkc clkci vdd 0 sg13g2_buf_2
XLAT outp outn clkc cmp vdd 0 latch

* estimated wire loads, as in plasar_core and sar_io
XCW_VTOP vtop 0 cparasitic c=10f
XCW_VH vh 0 cparasitic c=10f
XCW_OUTP outp 0 cparasitic c=5f
XCW_OUTN outn 0 cparasitic c=5f
XCW_CLKC clkc 0 cparasitic c=5f
XCW_CMP cmp 0 cparasitic c=10f

EDIFF diff 0 vtop vh 1
.ends tcase

* clocks: cycle-map timing, and a long-tracking variant for the references
* RST is low for the first 50 ns, so the gate booster of dac_reset charges as
* it does in the converter's precharge cycle.
VSMP smps 0 pulse(0 {vdd} {t0} 1n 1n {2.5*tc - 1n} 1u)
VRST rsts 0 pwl(0 0 50n 0 51n {vdd} {t0 + 2*tc} {vdd} {t0 + 2*tc + 1n} 0)
VSMPL smpl 0 pulse(0 {vdd} 5n 1n 1n {t0 + 2.5*tc - 6n} 1u)

* CLKC first rises in the second half of cycle 2, as in the converter. The
* reads below come just before its second pulse.
VCLKC clkci 0 pulse(0 {vdd} {t0 + 2.5*tc} 0.1n 0.1n {tc/2 - 0.1n} {tc})

* rising step 0 to 0.84 V after code 0
VINA vina 0 pwl(0 0 {t0} 0 {t0 + 1n} 0.84)
XA vina smps rsts clkci vdd vrefp vrefn da tcase

* falling step 0.84 to 0.06 V after code 955 (MSB bank 111011)
VIND vind 0 pwl(0 0.84 {t0} 0.84 {t0 + 1n} 0.06)
XD vind smps rsts clkci vdd vrefp vrefn dd tcase p9=1 p8=1 p7=1 p5=1 p4=1
+ r9=0 r8=0 r7=0 r6=1 r5=0 r4=0

* rising step of 128 LSB, the step between the converter testbench's DC
* inputs, after code 827 (MSB bank 110011)
VING ving 0 pwl(0 {0.84 - 0.1125} {t0} {0.84 - 0.1125} {t0 + 1n} 0.84)
XG ving smps rsts clkci vdd vrefp vrefn dg tcase p9=1 p8=1 p5=1 p4=1

* settled references, plates at VREFN until 3 ns, then tracking from 5 ns
VINH vinh 0 0.84
XH vinh smpl rsts clkci vdd vrefp vrefn dh tcase toff=3n
VINL vinl 0 0.06
XL vinl smpl rsts clkci vdd vrefp vrefn dl tcase toff=3n r9=0 r8=0 r7=0 r6=1 r5=0 r4=0
VINK vink 0 0.83
XK vink smpl rsts clkci vdd vrefp vrefn dk tcase toff=3n

* input falls 2 ns after SMP falls, which is allowed
VINE vine 0 pwl(0 0.84 {t0 + 2.5*tc + 2n} 0.84 {t0 + 2.5*tc + 3n} 0.06)
XE vine smpl rsts clkci vdd vrefp vrefn de tcase toff=3n

* input falls by the interface's bound, 0.3 V, right after the sampling
* instant while SMP is still high, which is allowed
VINB vinb 0 pwl(0 0.84 {t0 + 2*tc + 1n} 0.84 {t0 + 2*tc + 2n} 0.54)
XB vinb smpl rsts clkci vdd vrefp vrefn db tcase toff=3n

* input falls by 0.78 V at the sampling instant while SMP is still high,
* which is not allowed
VINF vinf 0 pwl(0 0.84 {t0 + 2*tc} 0.84 {t0 + 2*tc + 1n} 0.06)
XF vinf smpl rsts clkci vdd vrefp vrefn df tcase toff=3n

* RST starts low, so the top plates and VH float at the operating point
.ic v(xa.vtop)=0.45 v(xa.vx)=0.45 v(xa.vh)=0.45 v(xd.vtop)=0.45 v(xd.vx)=0.45 v(xd.vh)=0.45
+ v(xg.vtop)=0.45 v(xg.vx)=0.45 v(xg.vh)=0.45 v(xh.vtop)=0.45 v(xh.vx)=0.45 v(xh.vh)=0.45
+ v(xl.vtop)=0.45 v(xl.vx)=0.45 v(xl.vh)=0.45 v(xk.vtop)=0.45 v(xk.vx)=0.45 v(xk.vh)=0.45
+ v(xe.vtop)=0.45 v(xe.vx)=0.45 v(xe.vh)=0.45 v(xb.vtop)=0.45 v(xb.vx)=0.45 v(xb.vh)=0.45
+ v(xf.vtop)=0.45 v(xf.vx)=0.45 v(xf.vh)=0.45
+ v(xa.outp)=0.45 v(xa.outn)=0.45 v(xd.outp)=0.45 v(xd.outn)=0.45 v(xg.outp)=0.45 v(xg.outn)=0.45 v(xh.outp)=0.45 v(xh.outn)=0.45 v(xl.outp)=0.45 v(xl.outn)=0.45 v(xk.outp)=0.45 v(xk.outn)=0.45 v(xe.outp)=0.45 v(xe.outn)=0.45 v(xb.outp)=0.45 v(xb.outn)=0.45 v(xf.outp)=0.45 v(xf.outn)=0.45

.tran 0.1n 420n
.control
save v(da) v(dd) v(dg) v(dh) v(dl) v(de) v(df) v(dk) v(db) v(xb.vtop)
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
let vb = -1e30
let vbtop = -1e30
meas tran va find v(da) at=418.5n
meas tran vd find v(dd) at=418.5n
meas tran vh find v(dh) at=418.5n
meas tran vl find v(dl) at=418.5n
meas tran ve find v(de) at=418.5n
meas tran vf find v(df) at=418.5n
meas tran vg find v(dg) at=418.5n
meas tran vk find v(dk) at=418.5n
meas tran vb find v(db) at=418.5n
meas tran vbtop min v(xb.vtop) from=326n to=356n
if va < -1e29 or vd < -1e29 or vh < -1e29 or vl < -1e29 or ve < -1e29 or vf < -1e29 or vg < -1e29 or vk < -1e29 or vb < -1e29 or vbtop < -1e29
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
let bound_fall_err_lsb = (vh - vb)/gain/lsb
let bound_vtop_min = vbtop
let early_fall_err_lsb = (vh - vf)/gain/lsb
echo "gain = $&gain"
echo "track_rise_err_lsb = $&track_rise_err_lsb"
echo "track_fall_err_lsb = $&track_fall_err_lsb"
echo "track_err_lsb = $&track_err_lsb"
echo "track_128_err_lsb = $&track_128_err_lsb"
echo "hold_fall_err_lsb = $&hold_fall_err_lsb"
echo "bound_fall_err_lsb = $&bound_fall_err_lsb"
echo "bound_vtop_min = $&bound_vtop_min"
echo "early_fall_err_lsb = $&early_fall_err_lsb"
.endc
.end

* Systematic offset of the sampled input: pedestal, input kick and top-plate leakage
.include ../ip/dac_array.spice
.include ../ip/dac_reset.spice
.include ../ip/bootswitch.spice
.include ../ip/dac_drivers.spice
.include ../ip/preamp.spice
.include ../ip/latch.spice

* One front end samples a DC input of 456.5 LSB with the cycle map's timing
* (cycle 0 at 200 ns, RST falls at 325 ns, SMP at 356.25 ns). The drivers hold
* code 0 until cycle 15 falling, float the MSB plates through tracking, and
* drive code 456 at cycle 3 and 457 from cycle 4 on. VTOP - VH is read at the
* end of cycles 3, 4 and 12, where the comparator would decide. The one-code
* step gives the local gain, and the input that the front end holds is then
* 457 less the residue over that gain. Unlike the track rows, this is absolute:
* nothing common to a reference cancels.
.param tc=62.5n t0=200n toff=168.75n t3=387.5n t4=450n

* supplies and references
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
VREFPS vrefps 0 {vref}
RREFP vrefps vrefp 20
VREFNS vrefns 0 0
RREFN vrefns vrefn 20
VCMS vcms 0 {0.45 + 0}
RCM vcms vcm 1k

* input
VINS vins 0 {456.5*vref/1024}
RIN vins vin 1k

* clocks through kit buffers, RST low for the first 50 ns as in the precharge cycle
VSMP smpi 0 pulse(0 {vdd} {t0} 1n 1n {2.5*tc - 1n} 1u)
VRST rsti 0 pwl(0 0 50n 0 51n {vdd} {t0 + 2*tc} {vdd} {t0 + 2*tc + 1n} 0)
XBSMP smp smpi vdd 0 sg13g2_buf_4
XBRST rst rsti vdd 0 sg13g2_buf_4

XBOOT vin b9 b8 b7 b6 b5 b4 bx smp vdd 0 bootswitch
XRST vtop vx vh vcm rst vdd 0 dac_reset
XARR vtop vx b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bx vrefn 0 dac_array

* driver gates: MSB bits at VREFN, floating from cycle 15 falling, then the code
VPLOW msbp0 0 pwl(0 {vdd} 1u {vdd})
VNLOW msbn0 0 pwl(0 {vdd} {toff} {vdd} {toff + 0.2n} 0 {t3} 0 {t3 + 0.2n} {vdd})
VPHIGH msbp1 0 pwl(0 {vdd} {t3} {vdd} {t3 + 0.2n} 0)
VNHIGH msbn1 0 pwl(0 {vdd} {toff} {vdd} {toff + 0.2n} 0)
VLSB3 lsb3 0 pwl(0 {vdd} {t3} {vdd} {t3 + 0.2n} 0)
VLSB0 lsb0 0 pwl(0 {vdd} {t4} {vdd} {t4 + 0.2n} 0)
XBP9 pg9 msbp0 vdd 0 sg13g2_buf_4
XBN9 ng9 msbn0 vdd 0 sg13g2_buf_4
XBP8 pg8 msbp1 vdd 0 sg13g2_buf_2
XBN8 ng8 msbn1 vdd 0 sg13g2_buf_2
XBP7 pg7 msbp1 vdd 0 sg13g2_buf_1
XBN7 ng7 msbn1 vdd 0 sg13g2_buf_1
XBP6 pg6 msbp1 vdd 0 sg13g2_buf_1
XBN6 ng6 msbn1 vdd 0 sg13g2_buf_1
XBP5 pg5 msbp0 vdd 0 sg13g2_buf_1
XBN5 ng5 msbn0 vdd 0 sg13g2_buf_1
XBP4 pg4 msbp0 vdd 0 sg13g2_buf_1
XBN4 ng4 msbn0 vdd 0 sg13g2_buf_1
XBPX pgx msbp0 vdd 0 sg13g2_buf_1
XBNX ngx msbn0 vdd 0 sg13g2_buf_1
XBL3 pg3 lsb3 vdd 0 sg13g2_buf_1
XBL0 pg0 lsb0 vdd 0 sg13g2_buf_1
XBLOW lsbg vdd vdd 0 sg13g2_buf_1
XDRV b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bx
+ pgx pg9 pg8 pg7 pg6 pg5 pg4 pg3 lsbg lsbg pg0
+ ngx ng9 ng8 ng7 ng6 ng5 ng4 pg3 lsbg lsbg pg0
+ vrefp vrefn vdd 0 dac_drivers

* comparator as in the converter, CLKC high in the second half of cycles 3 to 12
* Each read is 0.25 ns before CLKC rises at the latch's buffer input, so it sees
* what the comparator decides on. The latch's kick at each evaluation has
* died out through the preamp's loads by the next read.
IBIAS ibias 0 10u
RBIAS ibias 0 10meg
XPRE vtop vh outp outn ibias clkc rst vdd 0 preamp
VCLKC clkci 0 pulse(0 {vdd} {t3 - tc/2} 0.1n 0.1n {tc/2 - 0.1n} {tc})
XBCLKC clkc clkci vdd 0 sg13g2_buf_2
XLAT outp outn clkc cmp vdd 0 latch

* estimated wire loads, as in plasar_core and sar_io
XCW_VTOP vtop 0 cparasitic c=10f
XCW_VH vh 0 cparasitic c=10f
XCW_OUTP outp 0 cparasitic c=5f
XCW_OUTN outn 0 cparasitic c=5f
XCW_CLKC clkc 0 cparasitic c=5f
XCW_CMP cmp 0 cparasitic c=10f

* RST starts low, so the top plates and VH float at the operating point
.ic v(vtop)=0.45 v(vx)=0.45 v(vh)=0.45
+ v(outp)=0.45 v(outn)=0.45

.tran 0.1n 990n
.control
save v(vtop) v(vh) v(vin)
run
let resid = v(vtop) - v(vh)

let lsb = 0.9/1024
let r3 = -1e30
let r4 = -1e30
let r12 = -1e30
let vinmin = -1e30
meas tran r3 find resid at=418.5n
meas tran r4 find resid at=481n
meas tran r12 find resid at=981n
meas tran vinmin min v(vin) from=320n to=340n
if r3 < -1e29 or r4 < -1e29 or r12 < -1e29 or vinmin < -1e29
  echo "error: a measurement failed"
  quit 1
end

* residue = gain (DAC - input), so one code up raises it by the gain
let gain_mv_lsb = 1e3*(r4 - r3)
if gain_mv_lsb < 0.3
  echo "error: the one-code step gave no gain"
  quit 1
end
let held_lsb = 457 - 1e3*r4/gain_mv_lsb
let sample_err_lsb = held_lsb - 456.5
let drift_lsb = -1e3*(r12 - r4)/gain_mv_lsb
let offset_lsb = sample_err_lsb + drift_lsb
let vin_kick_lsb = vinmin/lsb - 456.5
echo "gain_mv_lsb = $&gain_mv_lsb"
echo "held_lsb = $&held_lsb"
echo "sample_err_lsb = $&sample_err_lsb"
echo "drift_lsb = $&drift_lsb"
echo "offset_lsb = $&offset_lsb"
echo "vin_kick_lsb = $&vin_kick_lsb"
.endc
.end

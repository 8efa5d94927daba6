Plasar comparator memory: decision threshold after a large trial
.include ../ip/dac_array.spice
.include ../ip/dac_reset.spice
.include ../ip/bootswitch.spice
.include ../ip/dac_drivers.spice
.include ../ip/preamp.spice
.include ../ip/latch.spice

* Four front ends with the converter's comparator sample a DC input with the
* cycle map's timing (cycle 0 at 62.5 ns after a precharge cycle) and drive two
* trial codes, the first at cycle 3 and the second at cycle 4. CMP is read at
* the end of cycle 4, so the second decision counts. Each copy's input is
* searched for the threshold of that decision.
*
* copy   first  second  first trial
* hl     512    256     VTOP far above VH, the bit-9 trial before the 255 to 256 carry
* hs     260    256     small, same sign
* ll     548    772     VTOP far below VH, by less than hl is above
* ls     768    772     small, same sign
*
* Each small trial differs from its second code in B2 alone. A small trial
* across a major carry (764 then 768) moves B8 and B7..B2 against each other,
* and its threshold then carries the DAC's settling.
.param tc=62.5n t0=62.5n

* one converter front end and comparator
.subckt trials vins cmp params: first=512 second=256
.param toff={t0 - tc/2} t3={t0 + 3*tc} t4={t0 + 4*tc} t5={t0 + 5*tc}

* supplies and references
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
VREFPS vrefps 0 {vref}
RREFP vrefps vrefp 20
VREFNS vrefns 0 0
RREFN vrefns vrefn 20
VCMS vcms 0 {0.45 + 0}
RCM vcms vcm 1k
IB ibias 0 10u
RIB ibias 0 10meg

* input source
RIN vins vin 1k

* clocks through kit buffers as in sar_io, RST low in the precharge cycle
VSMP smpi 0 pwl(0 0 {t0} 0 {t0 + 0.2n} {vdd} {t0 + 2.5*tc} {vdd} {t0 + 2.5*tc + 0.2n} 0)
VRST rsti 0 pwl(0 0 {t0} 0 {t0 + 0.2n} {vdd} {t0 + 2*tc} {vdd} {t0 + 2*tc + 0.2n} 0)
VCLKC clkci 0 pwl(0 0 {t3 - tc/2} 0 {t3 - tc/2 + 0.2n} {vdd} {t3} {vdd} {t3 + 0.2n} 0
+ {t3 + tc/2} 0 {t3 + tc/2 + 0.2n} {vdd} {t4} {vdd} {t4 + 0.2n} 0
+ {t4 + tc/2} 0 {t4 + tc/2 + 0.2n} {vdd} {t5} {vdd} {t5 + 0.2n} 0)
XBSMP smp smpi vdd 0 sg13g2_buf_2
XBRST rst rsti vdd 0 sg13g2_buf_4
XBCLKC clkc clkci vdd 0 sg13g2_buf_2

* bits of the two codes
.param a9={floor(first/512) - 2*floor(first/1024)} b9={floor(second/512) - 2*floor(second/1024)}
.param a8={floor(first/256) - 2*floor(first/512)} b8={floor(second/256) - 2*floor(second/512)}
.param a7={floor(first/128) - 2*floor(first/256)} b7={floor(second/128) - 2*floor(second/256)}
.param a6={floor(first/64) - 2*floor(first/128)} b6={floor(second/64) - 2*floor(second/128)}
.param a5={floor(first/32) - 2*floor(first/64)} b5={floor(second/32) - 2*floor(second/64)}
.param a4={floor(first/16) - 2*floor(first/32)} b4={floor(second/16) - 2*floor(second/32)}
.param a3={floor(first/8) - 2*floor(first/16)} b3={floor(second/8) - 2*floor(second/16)}
.param a2={floor(first/4) - 2*floor(first/8)} b2={floor(second/4) - 2*floor(second/8)}
.param a1={floor(first/2) - 2*floor(first/4)} b1={floor(second/2) - 2*floor(second/4)}
.param a0={first - 2*floor(first/2)} b0={second - 2*floor(second/2)}

* driver gates
* The MSB plates float from cycle 15 falling until cycle 3 (PG high, NG low),
* the LSB plates sit at VREFN. A 1 takes the plate to VREFP.
VP9 pg9i 0 pwl(0 {vdd} {t3} {vdd} {t3 + 0.2n} {vdd*(1 - a9)} {t4} {vdd*(1 - a9)} {t4 + 0.2n} {vdd*(1 - b9)})
VN9 ng9i 0 pwl(0 {vdd} {toff} {vdd} {toff + 0.2n} 0 {t3} 0 {t3 + 0.2n} {vdd*(1 - a9)} {t4} {vdd*(1 - a9)} {t4 + 0.2n} {vdd*(1 - b9)})
VP8 pg8i 0 pwl(0 {vdd} {t3} {vdd} {t3 + 0.2n} {vdd*(1 - a8)} {t4} {vdd*(1 - a8)} {t4 + 0.2n} {vdd*(1 - b8)})
VN8 ng8i 0 pwl(0 {vdd} {toff} {vdd} {toff + 0.2n} 0 {t3} 0 {t3 + 0.2n} {vdd*(1 - a8)} {t4} {vdd*(1 - a8)} {t4 + 0.2n} {vdd*(1 - b8)})
VP7 pg7i 0 pwl(0 {vdd} {t3} {vdd} {t3 + 0.2n} {vdd*(1 - a7)} {t4} {vdd*(1 - a7)} {t4 + 0.2n} {vdd*(1 - b7)})
VN7 ng7i 0 pwl(0 {vdd} {toff} {vdd} {toff + 0.2n} 0 {t3} 0 {t3 + 0.2n} {vdd*(1 - a7)} {t4} {vdd*(1 - a7)} {t4 + 0.2n} {vdd*(1 - b7)})
VP6 pg6i 0 pwl(0 {vdd} {t3} {vdd} {t3 + 0.2n} {vdd*(1 - a6)} {t4} {vdd*(1 - a6)} {t4 + 0.2n} {vdd*(1 - b6)})
VN6 ng6i 0 pwl(0 {vdd} {toff} {vdd} {toff + 0.2n} 0 {t3} 0 {t3 + 0.2n} {vdd*(1 - a6)} {t4} {vdd*(1 - a6)} {t4 + 0.2n} {vdd*(1 - b6)})
VP5 pg5i 0 pwl(0 {vdd} {t3} {vdd} {t3 + 0.2n} {vdd*(1 - a5)} {t4} {vdd*(1 - a5)} {t4 + 0.2n} {vdd*(1 - b5)})
VN5 ng5i 0 pwl(0 {vdd} {toff} {vdd} {toff + 0.2n} 0 {t3} 0 {t3 + 0.2n} {vdd*(1 - a5)} {t4} {vdd*(1 - a5)} {t4 + 0.2n} {vdd*(1 - b5)})
VP4 pg4i 0 pwl(0 {vdd} {t3} {vdd} {t3 + 0.2n} {vdd*(1 - a4)} {t4} {vdd*(1 - a4)} {t4 + 0.2n} {vdd*(1 - b4)})
VN4 ng4i 0 pwl(0 {vdd} {toff} {vdd} {toff + 0.2n} 0 {t3} 0 {t3 + 0.2n} {vdd*(1 - a4)} {t4} {vdd*(1 - a4)} {t4 + 0.2n} {vdd*(1 - b4)})
VNX ngxi 0 pwl(0 {vdd} {toff} {vdd} {toff + 0.2n} 0 {t3} 0 {t3 + 0.2n} {vdd})
VL3 pg3i 0 pwl(0 {vdd} {t3} {vdd} {t3 + 0.2n} {vdd*(1 - a3)} {t4} {vdd*(1 - a3)} {t4 + 0.2n} {vdd*(1 - b3)})
VL2 pg2i 0 pwl(0 {vdd} {t3} {vdd} {t3 + 0.2n} {vdd*(1 - a2)} {t4} {vdd*(1 - a2)} {t4 + 0.2n} {vdd*(1 - b2)})
VL1 pg1i 0 pwl(0 {vdd} {t3} {vdd} {t3 + 0.2n} {vdd*(1 - a1)} {t4} {vdd*(1 - a1)} {t4 + 0.2n} {vdd*(1 - b1)})
VL0 pg0i 0 pwl(0 {vdd} {t3} {vdd} {t3 + 0.2n} {vdd*(1 - a0)} {t4} {vdd*(1 - a0)} {t4 + 0.2n} {vdd*(1 - b0)})

* gate buffers sized as in sar_io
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
XBPX pgx vdd vdd 0 sg13g2_buf_1
XBNX ngx ngxi vdd 0 sg13g2_buf_1
XBP3 pg3 pg3i vdd 0 sg13g2_buf_1
XBN3 ng3 pg3i vdd 0 sg13g2_buf_1
XBP2 pg2 pg2i vdd 0 sg13g2_buf_1
XBN2 ng2 pg2i vdd 0 sg13g2_buf_1
XBP1 pg1 pg1i vdd 0 sg13g2_buf_1
XBN1 ng1 pg1i vdd 0 sg13g2_buf_1
XBP0 pg0 pg0i vdd 0 sg13g2_buf_1
XBN0 ng0 pg0i vdd 0 sg13g2_buf_1

* converter blocks as plasar_core joins them
XDRV b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bx
+ pgx pg9 pg8 pg7 pg6 pg5 pg4 pg3 pg2 pg1 pg0
+ ngx ng9 ng8 ng7 ng6 ng5 ng4 ng3 ng2 ng1 ng0
+ vrefp vrefn vdd 0 dac_drivers
XARR vtop vx b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bx vrefn 0 dac_array
XBOOT vin b9 b8 b7 b6 b5 b4 bx smp vdd 0 bootswitch
XRST vtop vx vh vcm rst vdd 0 dac_reset
XPRE vtop vh outp outn ibias clkc rst vdd 0 preamp
XLAT outp outn clkc cmp vdd 0 latch

* wire loads of plasar_core
XCW_VTOP vtop 0 cparasitic c=10f
XCW_VH vh 0 cparasitic c=10f
XCW_OUTP outp 0 cparasitic c=5f
XCW_OUTN outn 0 cparasitic c=5f
XCW_CMP cmp 0 cparasitic c=5f
XCW_VIN vin 0 cparasitic c=20f
.ends trials

* inputs, set by the search below
VREFM vref_mon 0 {vref}
VHL vhl 0 0
VHS vhs 0 0
VLL vll 0 0
VLS vls 0 0
XHL vhl cmp_hl trials first=512 second=256
XHS vhs cmp_hs trials first=260 second=256
XLL vll cmp_ll trials first=548 second=772
XLS vls cmp_ls trials first=768 second=772

* RST starts low, so the top plates and VH float at the operating point
.ic v(xhl.vtop)=0.45 v(xhl.vx)=0.45 v(xhl.vh)=0.45
.ic v(xhs.vtop)=0.45 v(xhs.vx)=0.45 v(xhs.vh)=0.45
.ic v(xll.vtop)=0.45 v(xll.vx)=0.45 v(xll.vh)=0.45
.ic v(xls.vtop)=0.45 v(xls.vx)=0.45 v(xls.vh)=0.45
+ v(xhl.outp)=0.45 v(xhl.outn)=0.45 v(xhs.outp)=0.45 v(xhs.outn)=0.45 v(xll.outp)=0.45 v(xll.outn)=0.45 v(xls.outp)=0.45 v(xls.outn)=0.45

.control
* search window of 8 LSB around each second code, 8 steps
* A copy's CMP is high where the input lies below its threshold, so the
* window's low end moves up.
let low = vector(4)
let high = vector(4)
let centre = vector(4)
let centre[0] = 256
let centre[1] = 256
let centre[2] = 772
let centre[3] = 772
let low = centre - 4
let high = centre + 4
let first_cmp = vector(4)

let vref_volts = @vrefm[dc]
save cmp_hl cmp_hs cmp_ll cmp_ls xhl.vdd
repeat 8
  let middle = (low + high)/2
  let volts = middle*vref_volts/1024
  let vin_hl = volts[0]
  let vin_hs = volts[1]
  let vin_ll = volts[2]
  let vin_ls = volts[3]
  alter vhl dc = $&vin_hl
  alter vhs dc = $&vin_hs
  alter vll dc = $&vin_ll
  alter vls dc = $&vin_ls
  * A step limit of 0.25 ns, because coarser steps stopped with "timestep too
  * small" in the latch at fast_cold on some search steps.
  tran 1n 380n 0 0.25n
  * CMP before cycle 4 and before cycle 5
  foreach copy hl hs ll ls
    let one = -1
    let two = -1
    meas tran one find v(cmp_$copy) at=311.5n
    meas tran two find v(cmp_$copy) at=374n
    set one_$copy = $&one
    set two_$copy = $&two
  end
  let vdd_level = v(xhl.vdd)[0]
  set vdd_level = $&vdd_level
  setplot const
  let result = vector(4)
  let result[0] = $two_hl
  let result[1] = $two_hs
  let result[2] = $two_ll
  let result[3] = $two_ls
  let result1 = vector(4)
  let result1[0] = $one_hl
  let result1[1] = $one_hs
  let result1[2] = $one_ll
  let result1[3] = $one_ls
  if vecmin(result) < -0.5 or vecmin(result1) < -0.5
    echo "error: a CMP level was not measured"
    quit 1
  end
  let above = result gt $vdd_level/2
  let low = above*middle + (1 - above)*low
  let high = above*high + (1 - above)*middle
  let first_cmp = result1 gt $vdd_level/2
  destroy all
end

* the first decisions must have gone their way, and every threshold must lie inside its window
if first_cmp[0] = 0 or first_cmp[1] = 0 or first_cmp[2] = 1 or first_cmp[3] = 1
  echo "error: a first decision went the wrong way"
  quit 1
end
if vecmin(low - (centre - 4)) = 0 or vecmin((centre + 4) - high) = 0
  echo "error: a threshold lies outside its search window"
  quit 1
end

* thresholds, their shifts and the trials' overdrives at the converter input
let threshold = (low + high)/2
let threshold_hl = threshold[0]
let threshold_hs = threshold[1]
let threshold_ll = threshold[2]
let threshold_ls = threshold[3]
let overdrive_high_lsb = 512 - threshold_hl
let overdrive_low_lsb = 548 - threshold_ll
let shift_high_lsb = threshold_hl - threshold_hs
let shift_low_lsb = threshold_ll - threshold_ls
let shifts = vector(2)
let shifts[0] = shift_high_lsb
let shifts[1] = shift_low_lsb
let memory_lsb = vecmax(abs(shifts))
let offset_high_lsb = threshold_hs - 256
let offset_low_lsb = threshold_ls - 772
print offset_high_lsb offset_low_lsb overdrive_high_lsb overdrive_low_lsb shift_high_lsb shift_low_lsb memory_lsb
.endc
.end

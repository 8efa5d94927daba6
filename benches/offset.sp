Plasar comparator offset with dac_reset at the converter input, binary search
.include ../ip/dac_array.spice
.include ../ip/dac_reset.spice
.include ../ip/preamp.spice
.include ../ip/latch.spice

.param step=0

* supplies and references
VDD vdd_src 0 {vdd}
RDD vdd_src vdd 1
IB ibias 0 10u
RIB ibias 0 10meg
VREFM vref_mon 0 {vref}
VREFNS vrefns 0 0
RREFN vrefns vrefn 20
VCMS vcms 0 {0.45 + 0}
RCM vcms vcm 1k

* reset through a kit buffer, low for 50 ns first so the gate booster charges,
* then high for two cycles as in the converter
VRSTI rsti 0 pwl(0 0 50n 0 51n {vdd} 176n {vdd} 177n 0)
XBRST rst rsti vdd 0 sg13g2_buf_4

* sampling plates step by the search value after RST falls
* B9 steps again by 0.45 V after the decisions, which gives the gain.
VB9 b9s 0 pwl(0 0 186n 0 191n {step} 306n {step} 307n {step + 0.45})
RB9 b9s b9 20
VBM bms 0 pwl(0 0 186n 0 191n {step})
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
XRST vtop vx vh vcm rst vdd 0 dac_reset

* two decisions on the same input, the second one is read
VCK clk_src 0 pulse(0 {vdd} 207.25n 1n 1n 30.25n 62.5n)
RCK clk_src clkc 50
XPRE vtop vh outp outn ibias clkc rst vdd 0 preamp
XLAT outp outn clkc cmp vdd 0 latch
* logic input bridge and wire, estimate
XCW1 cmp 0 cparasitic c=10f

* RST starts low, so the top plates, VH and the preamp outputs float at the
* operating point
.ic v(vtop)=0.45 v(vx)=0.45 v(vh)=0.45 v(outp)=0.45 v(outn)=0.45

.control
* eight steps over +-4 mV at the converter input resolve 31 uV
set low = -4m
set high = 4m
repeat 8
  let middle = ($low + $high)/2
  set middle = $&middle
  alterparam step = $middle
  reset
  save v(cmp) v(vtop) v(vh) v(vref_mon) v(vdd_src)
  tran 0.05n 321n
  let lsb = v(vref_mon)[0]/1024
  let half = v(vdd_src)[0]/2
  set lsb = $&lsb
  set half = $&half
  let level = -1
  let top0 = -1e30
  let vh0 = -1e30
  let top1 = -1e30
  let vh1 = -1e30
  let top2 = -1e30
  let top3 = -1e30
  meas tran level find v(cmp) at=296n
  meas tran top0 find v(vtop) at=171n
  meas tran vh0 find v(vh) at=171n
  meas tran top1 find v(vtop) at=184n
  meas tran vh1 find v(vh) at=184n
  meas tran top2 find v(vtop) at=304n
  meas tran top3 find v(vtop) at=319n
  * A low CMP reads a few nV either side of zero.
  if level lt -0.5
    echo "error: CMP level was not measured"
    quit 1
  end
  if top0 < -1e29 or vh0 < -1e29 or top1 < -1e29 or vh1 < -1e29 or top2 < -1e29 or top3 < -1e29
    echo "error: a top-plate measurement failed"
    quit 1
  end
  if level gt $half
    set high = $middle
  else
    set low = $middle
  end

  * pedestal after the replica, over the gain from the plates (64 Co, B9 half of it)
  let gain = 2*(top3 - top2)/0.45
  let pedestal = ((top1 - top0) - (vh1 - vh0))/gain
  set pedestal = $&pedestal
  destroy all
end

let offset = ($low + $high)/2
if (abs(offset) gt 3.9m)
  echo "error: offset outside the search window"
  quit 1
end
let offset_lsb = offset/$lsb
let pedestal_lsb = $pedestal/$lsb
let comparator_offset_lsb = offset_lsb + pedestal_lsb
print offset_lsb pedestal_lsb comparator_offset_lsb
.endc
.end

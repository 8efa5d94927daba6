Plasar comparator offset at the converter input, binary search
.include ../ip/dac_array.spice
.include ../ip/preamp.spice
.include ../ip/latch.spice

.param step=0

* supplies and references
VDD vdd_src 0 {vdd}
RDD vdd_src vdd 1
IB ibias 0 10u
RIB ibias 0 10meg
VREFM vref_mon 0 {vref}
VCM vcm 0 {0.45 + 0}

* input step on the sampling plates after the operating point
VBOT bot 0 pwl(0 0 5n {step})
XDAC vtop vx bot bot bot bot bot bot 0 0 0 0 bot 0 0 dac_array
* cap_cmim in place of dac_reset's CH
XCH vh 0 cap_cmim w=40u l=40u
RTOP vtop vcm 10meg
RX vx vcm 10meg
RH vh vcm 10meg

* two decisions on the same input, the second one is read
VCK clk_src 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
RCK clk_src clkc 50
XPRE vtop vh outp outn ibias vdd 0 preamp
XLAT outp outn clkc cmp vdd 0 latch
* logic input bridge and wire, estimate
XCW1 cmp 0 cparasitic c=10f

.control
op
let lsb = v(vref_mon)/1024
let half = v(vdd_src)/2
set lsb = $&lsb
set half = $&half
destroy all

* search window of +-4 mV at the converter input
set low = -4m
set high = 4m
repeat 13
  let middle = ($low + $high)/2
  set middle = $&middle
  alterparam step = $middle
  reset
  save v(cmp) v(clkc)
  tran 0.05n 125n
  let level = -1
  meas tran level find v(cmp) at=120n
  * A low CMP reads a few nV either side of zero.
  if level lt -0.5
    echo "error: CMP level was not measured"
    quit 1
  end
  if level gt $half
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end

let offset = ($low + $high)/2
if (abs(offset) gt 3.9m)
  echo "error: offset outside the search window"
  quit 1
end
let offset_lsb = offset/$lsb
print offset_lsb
.endc
.end

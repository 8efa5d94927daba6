* settle: MSB step pairs at the top plate, up and down, VTOP - VH against copies held at the second code
.include ../ip/dac_array.spice
.include ../ip/dac_drivers.spice
.include ../ip/dac_reset.spice
.include ../ip/preamp.spice
.include ../ip/latch.spice

* Four front ends, each on its own supplies so that no one's reference
* current reaches another. RST closes at 30 ns, once the gate booster has
* charged, and opens at the rising edge of cycle 2 (100 ns). CLKC is high in
* the second half of every cycle from cycle 3 on, so the bit-8 decision is at
* 256.25 ns. settle_time.py reads the waveforms.
*
* The up pair starts with every plate at VREFN, as for an input of 0 V. It
* goes +512 LSB at cycle 3 (B9 to VREFP), then -256 LSB at cycle 4 (B9 back
* to VREFN, B8 to VREFP). Its copy takes code 256 at cycle 3 and holds it.
*
* The down pair starts as for a full-scale input, with B9..B4 and BX at VREFP
* and B3..B0 at VREFN. At cycle 3 every plate but B9 goes to VREFN (-512 LSB),
* and at cycle 4 B8 goes back to VREFP (+256 LSB). Its copy takes code 768 at
* cycle 3 and holds it.
.param tc=62.5n t3=162.5n t4=225n

.subckt front rsti clkci g9i g8i g7i vtop vh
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

* controls through kit buffers, as from the logic
XBRST rst rsti vdd 0 sg13g2_buf_4
XBPG9 pg9 g9i vdd 0 sg13g2_buf_4
XBNG9 ng9 g9i vdd 0 sg13g2_buf_4
XBPG8 pg8 g8i vdd 0 sg13g2_buf_2
XBNG8 ng8 g8i vdd 0 sg13g2_buf_2
XBPG7 pg7 g7i vdd 0 sg13g2_buf_2
XBNG7 ng7 g7i vdd 0 sg13g2_buf_2
XBHI hi vdd vdd 0 sg13g2_buf_1
XBCLKC clkc clkci vdd 0 sg13g2_buf_2

* B7..B4 and BX share one control
XDRV b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bx
+ pg7 pg9 pg8 pg7 pg7 pg7 pg7 hi hi hi hi
+ ng7 ng9 ng8 ng7 ng7 ng7 ng7 hi hi hi hi
+ vrefp vrefn vdd 0 dac_drivers
XARR vtop vx b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bx vrefn 0 dac_array
XRST vtop vx vh vcm rst vdd 0 dac_reset
XPRE vtop vh outp outn ibias clkc rst vdd 0 preamp
XLAT outp outn clkc cmp vdd 0 latch

* estimated wire loads, as in plasar_core and sar_io
XCW_VTOP vtop 0 cparasitic c=10f
XCW_VH vh 0 cparasitic c=10f
XCW_OUTP outp 0 cparasitic c=5f
XCW_OUTN outn 0 cparasitic c=5f
XCW_CMP cmp 0 cparasitic c=10f
XCW_CLKC clkc 0 cparasitic c=5f
XCW_RST rst 0 cparasitic c=5f
XCW_PG9 pg9 0 cparasitic c=5f
XCW_NG9 ng9 0 cparasitic c=5f
XCW_PG8 pg8 0 cparasitic c=5f
XCW_NG8 ng8 0 cparasitic c=5f
XCW_PG7 pg7 0 cparasitic c=5f
XCW_NG7 ng7 0 cparasitic c=5f
.ends front

* shared control inputs
* A high gate input holds its plate at VREFN, a low one at VREFP.
VRST rst_in 0 PWL(0 0 30n 0 30.2n {vdd} 100n {vdd} 100.2n 0)
VCLKC clkc_in 0 pulse(0 {vdd} {t3 - tc/2} 0.1n 0.1n {tc/2 - 0.1n} {tc})
VG9 g9_in 0 PWL(0 {vdd} {t3} {vdd} {t3 + 0.2n} 0 {t4} 0 {t4 + 0.2n} {vdd})
VG8 g8_in 0 PWL(0 {vdd} {t4} {vdd} {t4 + 0.2n} 0)
VG8R g8_ref 0 PWL(0 {vdd} {t3} {vdd} {t3 + 0.2n} 0)
VHI hi_in 0 {vdd}
VLO lo_in 0 0

* controls of the down pair
VG8D g8_down_in 0 PWL(0 0 {t3} 0 {t3 + 0.2n} {vdd} {t4} {vdd} {t4 + 0.2n} 0)
VG7D g7_down_in 0 PWL(0 0 {t3} 0 {t3 + 0.2n} {vdd})

XPAIR rst_in clkc_in g9_in g8_in hi_in vtop vh front
XREF rst_in clkc_in hi_in g8_ref hi_in vtop_ref vh_ref front
XDOWN rst_in clkc_in lo_in g8_down_in g7_down_in vtop_down vh_down front
XDREF rst_in clkc_in lo_in lo_in g7_down_in vtop_dref vh_dref front

* RST starts low, so the top plates and VH float at the operating point
.ic v(vtop)=0.45 v(xpair.vx)=0.45 v(vh)=0.45 v(vtop_ref)=0.45 v(xref.vx)=0.45 v(vh_ref)=0.45
+ v(xpair.outp)=0.45 v(xpair.outn)=0.45 v(xref.outp)=0.45 v(xref.outn)=0.45
+ v(vtop_down)=0.45 v(xdown.vx)=0.45 v(vh_down)=0.45 v(vtop_dref)=0.45 v(xdref.vx)=0.45 v(vh_dref)=0.45
+ v(xdown.outp)=0.45 v(xdown.outn)=0.45 v(xdref.outp)=0.45 v(xdref.outn)=0.45

.control
save g9_in g8_down_in xpair.clkc vtop vh vtop_ref vh_ref vtop_down vh_down vtop_dref vh_dref
tran 0.05n 286n
linearize
let g9 = v(g9_in)
let g8_down = v(g8_down_in)
let clkc = v(xpair.clkc)
set wr_singlescale
set wr_vecnames
wrdata settle.txt g9 g8_down clkc vtop vh vtop_ref vh_ref vtop_down vh_down vtop_dref vh_dref
.endc
.end

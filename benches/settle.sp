* settle: MSB step pair at the top plate, VTOP - VH against a copy held at the second code
.include ../ip/dac_array.spice
.include ../ip/dac_drivers.spice
.include ../ip/dac_reset.spice
.include ../ip/preamp.spice
.include ../ip/latch.spice

* Two front ends, each on its own supplies so that neither one's reference
* current reaches the other. Every plate starts at VREFN, as for an input of
* 0 V. RST closes at 30 ns, once the gate booster has charged, and opens at the
* rising edge of cycle 2 (100 ns). The step pair goes +512 LSB at cycle 3 (B9 to
* VREFP), then -256 LSB at cycle 4 (B9 back to VREFN, B8 to VREFP). The
* reference copy takes code 256 at cycle 3 and holds it. CLKC is high in the
* second half of every cycle from cycle 3 on, so the bit-8 decision is at
* 256.25 ns. settle_time.py reads the waveforms.
.param tc=62.5n t3=162.5n t4=225n

.subckt front rsti clkci g9i g8i vtop vh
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
XBHI hi vdd vdd 0 sg13g2_buf_1
XBCLKC clkc clkci vdd 0 sg13g2_buf_2

XDRV b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bx
+ hi pg9 pg8 hi hi hi hi hi hi hi hi
+ hi ng9 ng8 hi hi hi hi hi hi hi hi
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
.ends front

* shared control inputs; a high gate input holds its plate at VREFN
VRST rst_in 0 PWL(0 0 30n 0 30.2n {vdd} 100n {vdd} 100.2n 0)
VCLKC clkc_in 0 pulse(0 {vdd} {t3 - tc/2} 0.1n 0.1n {tc/2 - 0.1n} {tc})
VG9 g9_in 0 PWL(0 {vdd} {t3} {vdd} {t3 + 0.2n} 0 {t4} 0 {t4 + 0.2n} {vdd})
VG8 g8_in 0 PWL(0 {vdd} {t4} {vdd} {t4 + 0.2n} 0)
VG8R g8_ref 0 PWL(0 {vdd} {t3} {vdd} {t3 + 0.2n} 0)
VHI hi_in 0 {vdd}

XPAIR rst_in clkc_in g9_in g8_in vtop vh front
XREF rst_in clkc_in hi_in g8_ref vtop_ref vh_ref front

* RST starts low, so the top plates and VH float at the operating point
.ic v(vtop)=0.45 v(xpair.vx)=0.45 v(vh)=0.45 v(vtop_ref)=0.45 v(xref.vx)=0.45 v(vh_ref)=0.45
+ v(xpair.outp)=0.45 v(xpair.outn)=0.45 v(xref.outp)=0.45 v(xref.outn)=0.45

.control
save g9_in xpair.clkc vtop vh vtop_ref vh_ref
tran 0.05n 286n
linearize
let g9 = v(g9_in)
let clkc = v(xpair.clkc)
set wr_singlescale
set wr_vecnames
wrdata settle.txt g9 clkc vtop vh vtop_ref vh_ref
.endc
.end

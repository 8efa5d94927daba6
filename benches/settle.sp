* settle: MSB step at the top plate, array with drivers, reset and preamp input
.include ../ip/dac_array.spice
.include ../ip/dac_drivers.spice
.include ../ip/dac_reset.spice
.include ../ip/preamp.spice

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
* Every plate starts at VREFN. RST closes at 30 ns, once the gate booster has
* charged, and opens at 100 ns. B9 goes to VREFP at 150 ns,
* its NMOS released 1 ns before its PMOS turns on.
VRST rst_in 0 PWL(0 0 30n 0 30.2n {vdd} 100n {vdd} 100.2n 0)
XBRST rst rst_in vdd 0 sg13g2_buf_4
VNG9 ng9_in 0 PWL(0 {vdd} 149n {vdd} 149.2n 0)
XBNG9 ng9 ng9_in vdd 0 sg13g2_buf_2
VSTEP step 0 PWL(0 0 150n 0 150.2n {vdd})
XBPG9 pg9 step_inverse vdd 0 sg13g2_buf_2
XISTEP step_inverse step vdd 0 sg13g2_inv_1
XBHI hi vdd vdd 0 sg13g2_buf_1

XDRV b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bx
+ hi pg9 hi hi hi hi hi hi hi hi hi
+ hi ng9 hi hi hi hi hi hi hi hi hi
+ vrefp vrefn vdd 0 dac_drivers
XARR vtop vx b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bx vrefn 0 dac_array
XRST vtop vx vh vcm rst vdd 0 dac_reset
XPRE vtop vh outp outn ibias vdd 0 preamp
XCW_VTOP vtop 0 cparasitic c=10f
COUTP outp 0 20f
COUTN outn 0 20f

* RST starts low, so the top plates and VH float at the operating point
.ic v(vtop)=0.45 v(vx)=0.45 v(vh)=0.45

.control
save step vtop
tran 0.05n 220n
linearize
set wr_singlescale
set wr_vecnames
wrdata settle.txt step vtop
.endc
.end

* dac_reset pedestal: VTOP and VH steps at RST falling, replica residue
.include ../ip/dac_array.spice
.include ../ip/dac_reset.spice
.include ../ip/preamp.spice
.include ../ip/latch.spice

* supplies and references
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
VREFNS vrefns 0 0
RREFN vrefns vrefn 20
VCMS vcms 0 {0.45 + 0}
RCM vcms vcm 1k

* reset clock through a kit buffer, low for 50 ns first so the gate booster charges
VRSTI rsti 0 pwl(0 0 50n 0 51n {vdd} 200n {vdd} 201n 0)
XBRST rst rsti vdd 0 sg13g2_buf_4

* bottom plates held at mid-scale, B9 steps at 325 ns (cycle 4) to calibrate the gain
VB9 b9s 0 pwl(0 {0.45 + 0} 325n {0.45 + 0} 326n {vref})
RB9 b9s b9 20
VBM bms 0 {0.45 + 0}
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

* comparator as in the converter
* RST falls at the rising edge of cycle 2 (200 ns), and CLKC is high in the
* second half of every cycle from cycle 3 on. The steps are read 0.5 ns before
* CLKC rises, where the comparator decides, so the latch's kick is not in them.
IBIAS ibias 0 10u
RBIAS ibias 0 10meg
XPRE vtop vh outp outn ibias clkc rst vdd 0 preamp
VCLKC clkci 0 pulse(0 {vdd} 293.75n 0.1n 0.1n 31.15n 62.5n)
XBCLKC clkc clkci vdd 0 sg13g2_buf_2
XLAT outp outn clkc cmp vdd 0 latch

* estimated wire loads, as in plasar_core and sar_io
XCW_VTOP vtop 0 cparasitic c=10f
XCW_VH vh 0 cparasitic c=10f
XCW_OUTP outp 0 cparasitic c=5f
XCW_OUTN outn 0 cparasitic c=5f
XCW_CLKC clkc 0 cparasitic c=5f
XCW_CMP cmp 0 cparasitic c=10f

* VTOP switch on-resistance, separate copy at VCM
XRON ron_top ron_x ron_h ron_cm rst vdd 0 dac_reset
VRONT ron_top 0 {0.451 + 0}
VRONC ron_cm 0 {0.45 + 0}
VRONX ron_x 0 {0.45 + 0}
VRONH ron_h 0 {0.45 + 0}

* RST starts low, so the top plates and VH float at the operating point
.ic v(vtop)=0.45 v(vx)=0.45 v(vh)=0.45
+ v(outp)=0.45 v(outn)=0.45

.tran 0.05n 360n
.control
save v(vtop) v(vh) v(vx) v(rst) i(vront)
run

let lsb = 0.9/1024
let top0 = -1e30
let top1 = -1e30
let top2 = -1e30
let vh0 = -1e30
let vh1 = -1e30
let vx0 = -1e30
let vx1 = -1e30
let ion = -1e30
meas tran top0 find v(vtop) at=195n
meas tran vh0 find v(vh) at=195n
meas tran vx0 find v(vx) at=195n
meas tran top1 find v(vtop) at=293.25n
meas tran vh1 find v(vh) at=293.25n
meas tran vx1 find v(vx) at=293.25n
meas tran top2 find v(vtop) at=355.75n
meas tran ion find i(vront) at=190n
if top0 < -1e29 or top1 < -1e29 or top2 < -1e29 or vh0 < -1e29 or vh1 < -1e29 or vx0 < -1e29 or vx1 < -1e29 or ion < -1e29
  echo "error: a measurement failed"
  quit 1
end

* gain from the plates to VTOP, 64 Co over the whole top-plate capacitance
let gain = 2*(top2 - top1)/0.45
let step_vtop_mv = 1e3*(top1 - top0)
let step_vh_mv = 1e3*(vh1 - vh0)
let step_vx_mv = 1e3*(vx1 - vx0)
let pedestal_mv = step_vtop_mv - step_vh_mv
let pedestal_lsb = 1e-3*pedestal_mv/gain/lsb
let unreplicated_lsb = 1e-3*step_vtop_mv/gain/lsb
let r_top_ohm = 1e-3/abs(ion)
echo "gain = $&gain"
echo "step_vtop_mv = $&step_vtop_mv"
echo "step_vh_mv = $&step_vh_mv"
echo "step_vx_mv = $&step_vx_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_lsb = $&pedestal_lsb"
echo "unreplicated_lsb = $&unreplicated_lsb"
echo "r_top_ohm = $&r_top_ohm"
.endc
.end

* dac_reset off leakage with VTOP at its lowest first-trial value
.include ../ip/dac_array.spice
.include ../ip/dac_reset.spice
.include ../ip/preamp.spice
.include ../ip/latch.spice

* Each array copy samples its plates at VIN with RST, which falls at the rising
* edge of cycle 2 (200 ns), then takes the first trial code 10 0000 0000 at
* cycle 3 (262.5 ns), and gives the trial VTOP just before the bit-9 decision.
* A second run holds the top plate of a bare dac_reset at that value and
* integrates the current of the holding source. Holding it keeps out the
* displacement currents of the preamp and the latch's kicks, which move VTOP
* but not its charge.

* supplies and references
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
VREFNS vrefns 0 0
RREFN vrefns vrefn 20

* reset clock through a kit buffer, low for 50 ns first so the gate booster charges
VRSTI rsti 0 pwl(0 0 50n 0 51n {vdd} 200n {vdd} 201n 0)
XBRST rst rsti vdd 0 sg13g2_buf_4

.subckt lcase rst clkci vdd vrefn vtop params: vin=0.9
VB9 b9s 0 pwl(0 {vin} 262.5n {vin} 263.5n {vref})
RB9 b9s b9 20
VBM bms 0 pwl(0 {vin} 262.5n {vin} 263.5n 0)
RB8 bms b8 20
RB7 bms b7 20
RB6 bms b6 20
RB5 bms b5 20
RB4 bms b4 20
RBX bms bx 20
RB3 vrefn b3 20
RB2 vrefn b2 20
RB1 vrefn b1 20
RB0 vrefn b0 20
XARR vtop vx b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bx vrefn 0 dac_array
VCMS vcms 0 {0.45 + 0}
RCM vcms vcm 1k
XRST vtop vx vh vcm rst vdd 0 dac_reset

* comparator as in the converter, CLKC high in the second half of every cycle from cycle 3 on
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
.ends lcase

VCLKC clkci 0 pulse(0 {vdd} 293.75n 0.1n 0.1n 31.15n 62.5n)

* VIN = VREF gives the lowest first-trial VTOP, 959.5 LSB is the highest judged input
XFS rst clkci vdd vrefn vtopfs lcase vin={vref}
XK rst clkci vdd vrefn vtopk lcase vin={959.5*vref/1024}

* bare switches with the top plate held at VCM, then at the trial value
.subckt hcase rst vdd vrefn vset
VSTEP step 0 pwl(0 0 250n 0 251n 1)
BTOP vtop 0 v = 0.45 + v(step)*(v(vset) - 0.45)
VCMS vcms 0 {0.45 + 0}
RCM vcms vcm 1k
VVX vx 0 {0.45 + 0}
XRST vtop vx vh vcm rst vdd 0 dac_reset
.ends hcase
VSETFS setfs 0 dc 0.04
VSETK setk 0 dc 0.1
XHFS rst vdd vrefn setfs hcase
XHK rst vdd vrefn setk hcase

* unit capacitor at this corner, for the charge of one LSB
VCO cos 0 pwl(0 0 10n 0 11n 1)
VCOM cos co 0
XCO co 0 cap_cmim w=7.0u l=7.0u

* RST starts low, so the top plates and VH float at the operating point
.ic v(vtopfs)=0.45 v(xfs.vx)=0.45 v(xfs.vh)=0.45 v(vtopk)=0.45 v(xk.vx)=0.45 v(xk.vh)=0.45
+ v(xhfs.vh)=0.45 v(xhk.vh)=0.45
+ v(xfs.outp)=0.45 v(xfs.outn)=0.45 v(xk.outp)=0.45 v(xk.outn)=0.45

.tran 0.1n 900n
.control
save v(vtopfs) v(vtopk) i(vcom) i(b.xhfs.btop) i(b.xhk.btop)
run

let lsb = 0.9/1024
let vfs = -1e30
let vk = -1e30
let qco = -1e30
meas tran vfs find v(vtopfs) at=293.25n
meas tran vk find v(vtopk) at=293.25n
meas tran qco integ i(vcom) from=5n to=40n
if vfs < -1e29 or vk < -1e29 or qco < -1e29
  echo "error: a measurement failed"
  quit 1
end
let co_ff = 1e15*abs(qco)
let qlsb = 64*abs(qco)*lsb
let vtop_trial = vfs
let vtop_k959 = vk
echo "co_ff = $&co_ff"
echo "vtop_trial = $&vtop_trial"
echo "vtop_k959 = $&vtop_k959"
set qlsb = $&qlsb

alter vsetfs dc = $&vfs
alter vsetk dc = $&vk
run
let qfs1 = -1e30
let qfs10 = -1e30
let qk1 = -1e30
meas tran qfs1 integ i(b.xhfs.btop) from=260n to=322.5n
meas tran qfs10 integ i(b.xhfs.btop) from=260n to=885n
meas tran qk1 integ i(b.xhk.btop) from=260n to=322.5n
if qfs1 < -1e29 or qfs10 < -1e29 or qk1 < -1e29
  echo "error: a measurement failed"
  quit 1
end

* one LSB at the input is 64 Co times VREF/1024 on VTOP
let leak_lsb = abs(qfs1)/$qlsb
let leak_10_lsb = abs(qfs10)/$qlsb
let leak_k959_lsb = abs(qk1)/$qlsb
echo "leak_lsb = $&leak_lsb"
echo "leak_10_lsb = $&leak_10_lsb"
echo "leak_k959_lsb = $&leak_k959_lsb"
.endc
.end

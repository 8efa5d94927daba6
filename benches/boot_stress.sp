* bootswitch and dac_reset device voltages, on-resistance and supply current
.include ../ip/dac_array.spice
.include ../ip/dac_reset.spice
.include ../ip/bootswitch.spice
.include ../ip/dac_drivers.spice
.include ../ip/preamp.spice
.include ../ip/latch.spice

* SMP is high for 156 ns every 1 us from 100 ns, RST falls 125 ns after SMP
* rises, and the plate drivers are off from half a cycle before SMP rises to
* half a cycle after it falls. The third period (2100 ns) is judged. Its
* turn-on edge is the 20 ns after SMP rises, and 5 ns after SMP falls are left out.
* RST falls at the rising edge of cycle 2 of the cycle map, so cycle 3 starts
* at 287.5 ns in each period.

* supplies and references
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
VDDBS vddbs 0 {vdd}
RVDDB vddbs vddb 1
VREFPS vrefps 0 {vref}
RREFP vrefps vrefp 20
VREFNS vrefns 0 0
RREFN vrefns vrefn 20
VCMS vcms 0 {0.45 + 0}
RCM vcms vcm 1k

* clocks through kit buffers
VSMPI smpi 0 pulse(0 {vdd} 100n 1n 1n 155n 1u)
XBSMP smp smpi vdd 0 sg13g2_buf_4
VRSTI rsti 0 pulse({vdd} 0 225n 1n 1n 874n 1u)
XBRST rst rsti vdd 0 sg13g2_buf_4

* input and plate level, both set per case
VVIN vins 0 dc 0.45
RIN vins vin 1k
* plate drivers: the kit-level inverters, off around SMP, then all to VREFP or all to VREFN
VSEL selp 0 dc 0
VDRV drvon 0 pulse(1 0 68.75n 1n 1n 217.5n 1u)
BPG pg 0 v = {vdd}*(1 - v(drvon)*v(selp))
BNG ng 0 v = {vdd}*v(drvon)*(1 - v(selp))
* LSB bank at VREFN, or in the LSB-high case at VREFP from cycle 9 until
* cycle 14, as the last four trials can leave it, so VX rises
VLSBON lsbon 0 pulse(0 1 662.5n 0.2n 0.2n 312.3n 1u)
VLSBSEL lsbsel 0 dc 0
BLSB lsbg 0 v = {vdd}*(1 - v(lsbon)*v(lsbsel))
XDRV b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bx
+ pg pg pg pg pg pg pg lsbg lsbg lsbg lsbg
+ ng ng ng ng ng ng ng lsbg lsbg lsbg lsbg
+ vrefp vrefn vdd 0 dac_drivers

XBOOT vin b9 b8 b7 b6 b5 b4 bx smp vddb 0 bootswitch
XARR vtop vx b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bx vrefn 0 dac_array
XRST vtop vx vh vcm rst vdd 0 dac_reset

* comparator on VTOP and VH
* CLKC stays low, so the latch loads the preamp in its reset state. Its
* decisions set no device voltage of the blocks judged here.
IBIAS ibias 0 10u
RBIAS ibias 0 10meg
XPRE vtop vh outp outn ibias clkc rst vdd 0 preamp
XBCLKC clkc 0 vdd 0 sg13g2_buf_2
XLAT outp outn clkc cmp vdd 0 latch
XCW_VTOP vtop 0 cparasitic c=10f
XCW_VH vh 0 cparasitic c=10f
XCW_OUTP outp 0 cparasitic c=5f
XCW_OUTN outn 0 cparasitic c=5f
XCW_CLKC clkc 0 cparasitic c=5f
XCW_CMP cmp 0 cparasitic c=10f

* legs in parallel at VIN = 0.9 V, 5 mV across
XBSMPR smpr smpi vdd 0 sg13g2_buf_4
XBOOTR rin rout rout rout rout rout rout rout smpr vdd 0 bootswitch
VRIN rins 0 0.9
RRIN rins rin 10
VROUT routs 0 0.895
RROUT routs rout 10

* start-up: the supply ramps from 0 V with SMP already high and the boost
* capacitor empty, then SMP is low from 300 ns to 400 ns
VDDU vddus 0 pwl(0 0 10n 0 20n {vdd})
RVDDU vddus vddu 1
VSMPW smpw 0 pwl(0 1 300n 1 301n 0 400n 0 401n 1)
BSMPU smpu 0 v = v(vddu)*v(smpw)
XBOOTU vinu bu bu bu bu bu bu bu smpu vddu 0 bootswitch
VINU vinus 0 0.6
RINU vinus vinu 10
CBU bu 0 1p

* starting levels for the operating point of each case: RST is high at 0 ns,
* so the latch inputs sit at the preamp's VB and the top plates at VCM.
* Without them the fifth case's operating point failed at slow_cold, even
* through ngspice's transient fallback.
.ic v(outp)=0.4 v(outn)=0.4 v(vtop)=0.45 v(vx)=0.45 v(vh)=0.45

.tran 0.1n 3095n
.control
save v(vtop) v(vx) v(vh) v(vcm) v(vdd) v(rst) v(xrst.gate) v(xrst.top) v(xrst.bot) v(xrst.mid) v(xrst.pgate) v(xrst.rstb)
+ v(xrst.gatex) v(xrst.vxmid) v(xrst.midx)
+ v(vin) v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(bx) v(vdds) v(vddb) v(smp) v(xboot.gate) v(xboot.top) v(xboot.bot) v(xboot.mid) v(xboot.pgate) v(xboot.smpb) i(vddbs) i(vrout) v(rin) v(rout) v(xbootu.gate) v(bu)
let worst = 0
foreach vi 45 90
foreach pl 0 90
foreach lb 0 1
let vv = $vi/100
let sel = $pl/90
let lsbhigh = $lb
let chosen = (lsbhigh eq 0) + ($vi eq 45)*($pl eq 90)
if chosen > 0
set case = in{$vi}_pl{$pl}
if lsbhigh > 0
set case = in{$vi}_pl{$pl}_lsb
end
alter vvin dc = $&vv
alter vsel dc = $&sel
alter vlsbsel dc = $&lsbhigh
run
let tend = time[length(time) - 1]
if tend < 3.09u
  echo "error: the transient stopped early"
  quit 1
end

let vddv = -1e30
meas tran vddv find v(vdds) at=50n
if vddv < -1e29
  echo "error: supply measurement failed"
  quit 1
end
let lim = vddv + 0.1
let steady = (time ge 2120n)*(time le 2256n) + (time ge 2261n)*(time le 3095n)

* legs
foreach leg 9 8 7 6 5 4 x
let vgs = abs(v(xboot.gate) - v(vin))
let vgd = abs(v(xboot.gate) - v(b{$leg}))
let vds = abs(v(vin) - v(b{$leg}))
let over = ((vgs gt lim) + (vgd gt lim) + (vds gt lim)) gt 0
let mgs = vecmax(vgs*steady)
let mgd = vecmax(vgd*steady)
let mds = vecmax(vds*steady)
let tov = -1e30
meas tran tov integ over from=2100n to=2120n
if tov < -1e29
  echo "error: edge measurement failed"
  quit 1
end
let tov_ns = 1e9*tov
echo "b{$leg}_vgs_{$case} = $&mgs"
echo "b{$leg}_vgd_{$case} = $&mgd"
echo "b{$leg}_vds_{$case} = $&mds"
echo "b{$leg}_t_over_ns_{$case} = $&tov_ns"
if mgs > worst
  let worst = mgs
end
if mgd > worst
  let worst = mgd
end
if mds > worst
  let worst = mds
end
end

* core, every terminal pair but gate to bulk
let core = 0*time
foreach pair v(xboot.gate)-v(xboot.top) v(xboot.gate)-v(vddb) v(vddb)-v(xboot.top) v(xboot.smpb) v(xboot.smpb)-v(xboot.bot) v(xboot.bot) v(vddb)-v(xboot.mid) v(xboot.gate)-v(xboot.mid) v(xboot.smpb)-v(xboot.mid) v(xboot.mid) v(xboot.pgate)-v(xboot.top) v(xboot.pgate)-v(xboot.gate) v(xboot.gate)-v(vin) v(xboot.gate)-v(xboot.bot) v(xboot.bot)-v(vin) v(smp)-v(xboot.bot) v(smp)-v(xboot.pgate) v(xboot.pgate)-v(xboot.bot) v(smp)-v(vddb) v(smp)-v(xboot.smpb) v(xboot.smpb)-v(vddb)
let stress = abs($pair)
let core = (core + stress + abs(core - stress))/2
end
let mcore = vecmax(core*steady)
let cover = core gt lim
let tcore = -1e30
meas tran tcore integ cover from=2100n to=2120n
if tcore < -1e29
  echo "error: edge measurement failed"
  quit 1
end
let tcore = 1e9*tcore
echo "core_max_v_{$case} = $&mcore"
echo "core_t_over_ns_{$case} = $&tcore"
if mcore > worst
  let worst = mcore
end

* dac_reset's booster and switches, every terminal pair but gate to bulk
* Its gate sits at VCM + VDD while RST is high. RST falls at 2225 ns, and the
* 5 ns after it are left out as for SMP.
let rsteady = (time ge 2120n)*(time le 2225n) + (time ge 2230n)*(time le 3095n)
let reset = 0*time
foreach pair v(xrst.gate)-v(vtop) v(xrst.gate)-v(vh) v(xrst.gate)-v(vcm) v(vtop)-v(vcm) v(vh)-v(vcm) v(xrst.gate)-v(xrst.top) v(xrst.gate)-v(vdd) v(vdd)-v(xrst.top) v(xrst.rstb) v(xrst.rstb)-v(xrst.bot) v(xrst.bot) v(vdd)-v(xrst.mid) v(xrst.gate)-v(xrst.mid) v(xrst.rstb)-v(xrst.mid) v(xrst.mid) v(xrst.pgate)-v(xrst.top) v(xrst.pgate)-v(xrst.gate) v(xrst.gate)-v(xrst.bot) v(xrst.bot)-v(vcm) v(rst)-v(xrst.bot) v(rst)-v(xrst.pgate) v(xrst.pgate)-v(xrst.bot) v(rst)-v(vdd) v(rst)-v(xrst.rstb) v(xrst.rstb)-v(vdd)
let stress = abs($pair)
let reset = (reset + stress + abs(reset - stress))/2
end
let mreset = vecmax(reset*rsteady)

* VX switch and the gate that returns to VCM
let vxswitch = 0*time
foreach pair v(xrst.gatex)-v(vx) v(xrst.gatex)-v(xrst.vxmid) v(vx)-v(xrst.vxmid) v(xrst.gate)-v(xrst.vxmid) v(xrst.vxmid)-v(vcm) v(xrst.pgate)-v(xrst.gatex) v(xrst.gatex)-v(xrst.top) v(vdd)-v(xrst.gatex) v(vdd)-v(xrst.midx) v(xrst.gatex)-v(xrst.midx) v(xrst.rstb)-v(xrst.midx) v(xrst.rstb)-v(vcm) v(xrst.midx)-v(vcm)
let stress = abs($pair)
let vxswitch = (vxswitch + stress + abs(vxswitch - stress))/2
end
let mvxswitch = vecmax(vxswitch*rsteady)
echo "vx_switch_max_v_{$case} = $&mvxswitch"
let reset = (reset + vxswitch + abs(reset - vxswitch))/2
let mreset = vecmax(reset*rsteady)
let rover = reset gt lim
let treset = -1e30
meas tran treset integ rover from=2100n to=2120n
if treset < -1e29
  echo "error: edge measurement failed"
  quit 1
end
let treset = 1e9*treset
echo "reset_max_v_{$case} = $&mreset"
echo "reset_t_over_ns_{$case} = $&treset"
if mreset > worst
  let worst = mreset
end

* supply current over the judged period
let iavg = -1e30
meas tran iavg avg i(vddbs) from=2050n to=3050n
let irout = -1e30
let vrin = -1e30
let vrout = -1e30
meas tran irout find i(vrout) at=2240n
meas tran vrin find v(rin) at=2240n
meas tran vrout find v(rout) at=2240n
if iavg < -1e29 or irout < -1e29 or vrin < -1e29 or vrout < -1e29
  echo "error: current measurement failed"
  quit 1
end
let boot_iavg_ua = -1e6*iavg
let r_legs_ohm = abs((vrin - vrout)/irout)
echo "boot_iavg_ua_{$case} = $&boot_iavg_ua"
echo "r_legs_ohm_{$case} = $&r_legs_ohm"
let vx_max = vecmax(v(vx)*rsteady)
echo "vx_max_{$case} = $&vx_max"
end
end
end
end
let firstg = -1e30
let firstb = -1e30
let startg = -1e30
let startb = -1e30
meas tran firstg find v(xbootu.gate) at=250n
meas tran firstb find v(bu) at=250n
meas tran startg find v(xbootu.gate) at=550n
meas tran startb find v(bu) at=550n
if firstg < -1e29 or firstb < -1e29 or startg < -1e29 or startb < -1e29
  echo "error: start-up measurement failed"
  quit 1
end
let startup_first_vgs = firstg - firstb
let startup_vgs = startg - startb
echo "startup_first_vgs = $&startup_first_vgs"
echo "startup_vgs = $&startup_vgs"
let vlimit = lim
let stress_margin_v = vlimit - worst
echo "stress_max_v = $&worst"
echo "stress_limit_v = $&vlimit"
echo "stress_margin_v = $&stress_margin_v"
.endc
.end

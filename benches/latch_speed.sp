Plasar comparator decision time
.include ../ip/preamp.spice
.include ../ip/latch.spice

* supplies and bias
VDD vdd_src 0 {vdd}
RDD vdd_src vdd 1
IB ibias 0 10u
RIB ibias 0 10meg

* inputs: equal while RST stores the preamp's offset, then a clear 0,
* +0.42 mV and -0.42 mV, each set while the latch resets
VP inp_src 0 pwl(0 0.45 125n 0.45 126n {0.45 - 1m} 189n {0.45 - 1m} 190n {0.45 + 0.42m} 251.5n {0.45 + 0.42m} 252.5n {0.45 - 0.42m})
VN inn_src 0 {0.45 + 0}
RP inp_src inp 500
RN inn_src inn 500
* input loads in place of VTOP and VH
XCP inp 0 cap_cmim w=59.4u l=59.4u
XCN inn 0 cap_cmim w=57.7u l=57.7u

* offset storage until 120 ns, then evaluation while CLKC is high
VRS rst_src 0 pwl(0 {vdd} 120n {vdd} 121n 0)
RRS rst_src rst 50
VCK clk_src 0 pulse(0 {vdd} 156.25n 1n 1n 30.25n 62.5n)
RCK clk_src clkc 50

XPRE inp inn outp outn ibias clkc rst vdd 0 preamp
XLAT outp outn clkc cmp vdd 0 latch
XCW1 cmp 0 cparasitic c=10f

.control
save v(vdd_src) v(clkc) v(cmp) v(outp) v(outn) v(xlat.oa) v(xlat.ob)
tran 0.05n 315n
let half = v(vdd_src)[0]/2
let t_pos = -1
let t_neg = -1
let c_pos = -1
let c_neg = -1
meas tran t_pos trig v(clkc) val=$&half rise=2 targ v(cmp) val=$&half td=217n rise=1
meas tran t_neg trig v(clkc) val=$&half rise=3 targ v(cmp) val=$&half td=279n fall=1
meas tran c_pos find v(cmp) at=245n
meas tran c_neg find v(cmp) at=308n
let ok = (t_pos gt 0) & (t_neg gt 0) & (t_pos lt 30n) & (t_neg lt 30n) & (c_pos gt -0.5) & (c_neg gt -0.5)
if ok = 0
  echo "error: a decision time or output level was not measured"
  quit 1
end
let wrong = (c_pos lt half) + (c_neg gt half)
let t_decide_pos_ns = t_pos * 1e9
let t_decide_neg_ns = t_neg * 1e9
let t_decide_ns = max(t_decide_pos_ns, t_decide_neg_ns)
print t_decide_pos_ns t_decide_neg_ns t_decide_ns wrong
.endc
.end

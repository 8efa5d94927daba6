Plasar comparator decision time
.include ../ip/preamp.spice
.include ../ip/latch.spice

* supplies and bias
VDD vdd_src 0 {vdd}
RDD vdd_src vdd 1
IB ibias 0 10u
RIB ibias 0 10meg

* inputs: a clear 0, then +0.42 mV, then -0.42 mV, each set while the latch resets
VP inp_src 0 pwl(0 {0.45 - 1m} 64n {0.45 - 1m} 65n {0.45 + 0.42m} 126.5n {0.45 + 0.42m} 127.5n {0.45 - 0.42m})
VN inn_src 0 {0.45 + 0}
RP inp_src inp 500
RN inn_src inn 500
* input loads in place of VTOP and VH
XCP inp 0 cap_cmim w=59.4u l=59.4u
XCN inn 0 cap_cmim w=40u l=40u

* clock, evaluation while high
VCK clk_src 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
RCK clk_src clkc 50

XPRE inp inn outp outn ibias vdd 0 preamp
XLAT outp outn clkc cmp vdd 0 latch
XCW1 cmp 0 cparasitic c=10f

.control
save v(vdd_src) v(clkc) v(cmp) v(outp) v(outn) v(xlat.oa) v(xlat.ob)
tran 0.05n 190n
let half = v(vdd_src)[0]/2
let t_pos = -1
let t_neg = -1
let c_pos = -1
let c_neg = -1
meas tran t_pos trig v(clkc) val=$&half rise=2 targ v(cmp) val=$&half td=92n rise=1
meas tran t_neg trig v(clkc) val=$&half rise=3 targ v(cmp) val=$&half td=154n fall=1
meas tran c_pos find v(cmp) at=120n
meas tran c_neg find v(cmp) at=183n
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

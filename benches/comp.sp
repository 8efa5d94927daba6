Plasar comparator noise, estimated from .noise
.include ../ip/dac_array.spice
.include ../ip/dac_reset.spice
.include ../ip/preamp.spice
.include ../ip/latch.spice

* supplies and references
VDD vdd_src 0 {vdd}
RDD vdd_src vdd 1
IB ibias 0 10u
RIB ibias 0 10meg
VREFM vref_mon 0 {vref}
VCM vcm 0 {0.45 + 0}

* array: the sampling plates carry the noise input, the LSB plates sit at VREFN
VBOT bot 0 dc 0 ac 1
XDAC vtop vx bot bot bot bot bot bot 0 0 0 0 bot 0 0 dac_array

* hold node and reset switches, held open
VRSTD rstd 0 0
XRST vtop vx vh vcm rstd vdd 0 dac_reset

* floating nodes biased at VCM without adding noise
* 10 Mohm rather than more, because the pair's gate current lifts the nodes.
RTOP vtop vcm 10meg noisy=0
RX vx vcm 10meg noisy=0
RH vh vcm 10meg noisy=0
RSP outp xpre.vb 10meg noisy=0
RSN outn xpre.vb 10meg noisy=0

* probe of the voltage that the storage caps hold, for .noise only
BPRB prb 0 v = v(xpre.out2p) - v(outp) - v(xpre.out2n) + v(outn)

* comparator as in the converter, the latch resetting for .noise
VCK clk_src 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
RCK clk_src clkc 50
* offset storage held, RST low; the second noise run closes it
VRST rst 0 dc 0
XPRE vtop vh outp outn ibias clkc rst vdd 0 preamp
* latch on its own supply, so that i(VDD) is the preamp with IBIAS
VDDC vddc 0 {vdd}
XLAT outp outn clkc cmp vddc 0 latch
* logic input bridge and wire, estimate
XCW1 cmp 0 cparasitic c=10f

* latch copy held at the start of evaluation: X and O nodes at VSS, tail on
* The forced nodes use the net names inside ip/latch.spice.
VDDL vddl 0 {vdd}
VLP lp 0 dc 0.45 ac 1
VLN ln 0 dc 0.45
XLN lp ln vddl lcmp vddl 0 latch
VXA xln.xa 0 0
VXB xln.xb 0 0
VOA xln.oa 0 0
VOB xln.ob 0 0
HXA ia 0 VXA 1
HXB ib 0 VXB 1

.control
* bias of the latch copy at the preamp output level
op
let out_cm = (v(outp) + v(outn))/2
let lsb = v(vref_mon)/1024
set lsb = $&lsb
alter vlp dc = $&out_cm
alter vln dc = $&out_cm
let i_preamp_ua = -i(vdd)*1e6
let tail_margin_mv = (v(vdd) - v(xpre.tail) - @n.xpre.xmt1.nsg13_lv_pmos[vdss])*1000
let tail2_margin_mv = (v(vdd) - v(xpre.tail2) - @n.xpre.xmt3.nsg13_lv_pmos[vdss])*1000
let vdd_level = v(vdd)
set vdd_level = $&vdd_level
let out_level = out_cm
print i_preamp_ua tail_margin_mv tail2_margin_mv out_level

* gain from the sampling plates and from the preamp input, at 1 MHz
ac lin 1 1meg 1meg
let a_conv = mag(v(outp) - v(outn))
let gain = a_conv/mag(v(vtop) - v(vh))
let cratio = gain/a_conv
set a_conv = $&a_conv
let a_store = mag(v(xpre.out2p) - v(xpre.out2n))
set a_store = $&a_store
print gain cratio

* preamp output noise over two sweep ends, referred through the plates
noise v(outp,outn) vbot dec 40 1k 1g
let pre_1g = onoise_total/$a_conv/$lsb
set pre_1g = $&pre_1g
noise v(outp,outn) vbot dec 40 1k 10g
let pre_10g = onoise_total/$a_conv/$lsb
set pre_10g = $&pre_10g

* noise that the storage caps freeze when RST falls, with the switches closed
* Referred through the gain to the second stage's outputs, because the latch
* sees the held error and the signal through the same coupling caps.
alter vrst dc = $vdd_level
noise v(prb) vbot dec 40 1k 1g
let store_1g = onoise_total/$a_store/$lsb
set store_1g = $&store_1g
noise v(prb) vbot dec 40 1k 10g
let store_10g = onoise_total/$a_store/$lsb
set store_10g = $&store_10g
alter vrst dc = 0

* latch pair at the start of evaluation, white input noise from a 10 MHz band
noise v(ia,ib) vlp lin 3 10meg 20meg
let sv_latch = inoise_total^2/10meg
set sv_latch = $&sv_latch

* integration window, CLKC edge until the O nodes reach 0.2 V
tran 0.02n 40n
let half = v(vddc)[0]/2
let t_int = -1
meas tran t_int trig v(clkc) val=$&half rise=1 targ v(xlat.oa) val=0.2 rise=1
let ok = (t_int gt 0) & (t_int lt 30n) & ($pre_1g gt 0) & ($pre_10g gt 0) & ($store_1g gt 0) & ($store_10g gt 0) & ($sv_latch gt 0)
if ok = 0
  echo "error: a noise figure or the integration window was not measured"
  quit 1
end

* latch share over a window of 1/(2 t_int), referred through the preamp
let latch_lsb = sqrt($sv_latch/(2*t_int))/$a_conv/$lsb
let noise_lsb_1g = sqrt($pre_1g^2 + $store_1g^2 + latch_lsb^2)
let noise_lsb_10g = sqrt($pre_10g^2 + $store_10g^2 + latch_lsb^2)
let noise_lsb = noise_lsb_10g
let noise_band_pct = (noise_lsb_10g / noise_lsb_1g - 1) * 100
let t_int_ns = t_int*1e9
let preamp_lsb = $pre_10g
let stored_lsb = $store_10g
echo "noise_lsb is an estimate from .noise: preamp output noise over its gain, the noise held on the storage caps, and the latch pair over its integration window"
print preamp_lsb stored_lsb latch_lsb t_int_ns noise_lsb_1g noise_lsb_10g noise_lsb noise_band_pct
.endc
.end

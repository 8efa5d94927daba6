* Plasar comparator latch: PMOS-input StrongARM, NOR SR latch, output buffer
.subckt latch INP INN CLKC CMP VDD VSS

* clock phase for the tail and the reset switches
XMCP CLKB CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN CLKB CLKC VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail
* A weak tail keeps the pair's turn-on kick small on the preamp's outputs,
* which sit behind 0.39 pF coupling caps; with the earlier 50 kohm resistive
* outputs a stronger tail flipped small decisions at fast_hot.
XMT TS CLKB VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, PMOS because the preamp's outputs rest near 0.4 V
* W L of 6 um2 holds the pair near 2.3 mV sigma at typ, which the preamp's
* two stages divide down to a small part of the offset budget.
XM1 XA INP TS VDD sg13_lv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM2 XB INN TS VDD sg13_lv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* regenerative pairs
* Long enough that their mismatch, seen through the weak pair, stays near the pair's own.
XM3 OA OB XA VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 OB OA XB VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 OA OB VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 OB OA VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* integration caps, about 10 fF each, to lower the latch's share of the noise
XCA OA VSS cap_cmim w=2.5u l=2.5u
XCB OB VSS cap_cmim w=2.5u l=2.5u

* reset to VSS while CLKC is low
XMR1 OA CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2 OB CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR3 XA CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR4 XB CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NOR SR latch, set by OB, reset by OA, holds while both are low
XMS1 QS1 OA VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 Q QB QS1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 Q OA VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMS4 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMS5 QS2 OB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS6 QB Q QS2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS7 QB OB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMS8 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* output buffer, CMP follows Q
XMB1 CMP QB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2 CMP QB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends latch

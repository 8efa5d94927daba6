* Top-plate reset to VCM with the replica hold node VH

.subckt dac_reset VTOP VX VH VCM RST VDD VSS

* RST inverse
XMPI RSTB RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNI RSTB RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* gate booster
* The switches' gates sit at VCM + VDD while RST is high. With the gate at RST,
* VCM leaves 0.63 V of gate drive at slow_cold, and a full-scale rising input
* then took several cycles to return VTOP (see doc/notes). Boosting gives the
* same VGS at every VCM, and the off state is unchanged (gate at VSS).
* 0.39 pF against about 25 fF of switch gates and wire keeps 90 % of the boost.
XCB TOP BOT cap_cmim w=16u l=16u
XMPC VDD GATE TOP TOP sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB BOT RSTB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* XMNG keeps the boosted GATE off XMNR, and XMPM lifts MID while RST is high.
XMNG GATE VDD MID VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNR MID RSTB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPM MID RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPT GATE PGATE TOP TOP sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNV BOT GATE VCM VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNP PGATE RST BOT VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNQ PGATE GATE BOT VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPP PGATE GATE TOP TOP sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* VTOP switch
* Minimum L, because longer devices in this kit have a lower threshold and
* leak more. The width trades on-resistance (about 200 ohm with the boosted
* gate) against off current at fast_hot with VTOP near 0.02 V in the first
* trial, about 0.18 LSB of charge a cycle at 4 um.
XMT VTOP GATE VCM VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VX switch
* Two NMOS in series, because VX reaches about 1.24 V when the LSB bank is
* high, more than VDD + 0.1 V above a gate at VSS at 1.08 V. XMX1 on VX has
* its own gate GATEX, boosted with GATE and returned to VCM while RST is low,
* so its gate is at most VX - VCM below VX. XMX2 on VCM shares GATE and
* blocks when VX is low. GATE falls first at RST falling, so XMX2 sets the
* sample and the charge of both lands on VX. The widths are chosen so that VX
* still steps with VTOP and the bridge carries no pedestal.
XMX1 VX GATEX VXMID VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMX2 VXMID GATE VCM VSS sg13_lv_nmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u

* GATEX lift and return to VCM
* XMNGX and XMNRX split the boosted voltage as XMNG and XMNR do for GATE.
* They are narrow, because GATEX's charge goes into VCM and its load on the
* boost capacitor lowers the boost of every switch.
XMPX GATEX PGATE TOP TOP sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNGX GATEX VDD MIDX VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNRX MIDX RSTB VCM VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica switch and hold capacitor
* CH is close to the 5.0 pF that the array puts on VTOP at typ, so the
* preamp pair's gate charge and the latch's kick move VH as much as VTOP. The
* switch then starts at the VTOP switch's 4 um and is trimmed to 3.8 um, so
* VH steps about 0.1 LSB less than VTOP at RST falling and offsets the input
* kick that the 1 kohm source leaves on the held input (see doc/notes).
XMH VH GATE VCM VSS sg13_lv_nmos w=3.8u l=0.13u as=1.292p ad=1.292p ps=8.28u pd=8.28u
XCH VH VSS cap_cmim w=57.7u l=57.7u

* estimated wire loads
XCW_GATE GATE VSS cparasitic c=8f
XCW_GATEX GATEX VSS cparasitic c=3f
XCW_VH VH VSS cparasitic c=5f
XCW_RST RST VSS cparasitic c=5f
.ends dac_reset

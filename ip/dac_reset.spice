* Top-plate reset to VCM with the replica hold node VH

.subckt dac_reset VTOP VX VH VCM RST VSS

* VTOP switch
* Minimum L, because longer devices in this kit have a lower threshold and
* leak more. VCM leaves only 0.63 V of gate drive at slow_cold, so the width
* trades on-resistance there (1.2 kohm) against off current at fast_hot with
* VTOP near 0.05 V in the first trial. At 7.5 um that loss is about 0.2 LSB
* a cycle.
XMT VTOP RST VCM VSS sg13_lv_nmos w=7.5u l=0.13u as=2.55p ad=2.55p ps=15.68u pd=15.68u

* VX switch
* Scaled to the 1.35 pF on VX, so VX steps with VTOP at RST falling and the
* bridge carries no pedestal.
XMX VX RST VCM VSS sg13_lv_nmos w=2.05u l=0.13u as=0.697p ad=0.697p ps=4.78u pd=4.78u

* replica switch and hold capacitor
* The width is the VTOP switch scaled by CH over the capacitance on VTOP, and
* checked in the reset testbench for equal steps on VTOP and VH at RST falling.
XMH VH RST VCM VSS sg13_lv_nmos w=3.9u l=0.13u as=1.326p ad=1.326p ps=8.48u pd=8.48u
XCH VH VSS cap_cmim w=40u l=40u

* estimated wire loads
XCW_VH VH VSS cparasitic c=5f
XCW_RST RST VSS cparasitic c=5f
.ends dac_reset

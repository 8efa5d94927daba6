* Bootstrapped NMOS input switch, one core on seven bottom-plate legs

.subckt bootswitch VIN B9 B8 B7 B6 B5 B4 BX SMP VDD VSS

* sample clock inverse
XMPI SMPB SMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNI SMPB SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* boost capacitor, 0.5 pF
* The Metal5 bottom plate goes on BOT, which is always driven, so its substrate
* load does not divide the boost.
XCB TOP BOT cap_cmim w=18.2u l=18.2u

* hold: TOP to VDD, BOT and GATE to VSS
* The charger is a PMOS gated by GATE, not by SMP. It conducts whenever GATE is
* low, so the capacitor charges even if the core wakes up with SMP high.
XMPC VDD GATE TOP TOP sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB BOT SMPB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* XMNG takes the boosted GATE off XMNR. XMPM lifts MID to VDD in track, so
* XMNG never sees more than VIN across it.
XMNG GATE VDD MID VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR MID SMPB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPM MID SMPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* track: TOP onto GATE, BOT onto VIN
XMPT GATE PGATE TOP TOP sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI2 BOT GATE VIN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PGATE follows BOT in track, so XMPT sees one boost step and no more
XMNP PGATE SMP BOT VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNQ PGATE GATE BOT VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weak, because it briefly fights XMNP at the start of track
XMPP PGATE GATE TOP TOP sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* legs, width in proportion to the plate (unit 0.2 um)
XM9 VIN GATE B9 VSS sg13_lv_nmos w=6.4u l=0.13u as=2.176p ad=2.176p ps=13.48u pd=13.48u
XM8 VIN GATE B8 VSS sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
XM7 VIN GATE B7 VSS sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XM6 VIN GATE B6 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM5 VIN GATE B5 VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM4 VIN GATE B4 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMX VIN GATE BX VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u

* estimated wire loads
XCW_GATE GATE VSS cparasitic c=8f
XCW_BOT BOT VSS cparasitic c=10f
XCW_TOP TOP VSS cparasitic c=2f
.ends bootswitch

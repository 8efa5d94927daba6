* Plasar comparator preamplifier: two PMOS stages with rppd loads, output offset storage
.subckt preamp INP INN OUTP OUTN IBIAS CLKC RST VDD VSS

* bias mirror, 10 uA in, 18.75 uA to the first tail and 20 uA to the second
* Fingers of 5 um: single fingers much wider than 10 um model a far higher |VT|.
XMB IBIAS IBIAS VDD VDD sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMT1 TAIL IBIAS VDD VDD sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMT2 TAIL IBIAS VDD VDD sg13_lv_pmos w=35u l=1u ng=7 as=7.4p ad=7.4p ps=42.96u pd=42.96u
XMT3 TAIL2 IBIAS VDD VDD sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMT4 TAIL2 IBIAS VDD VDD sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* first stage
* The input pair sits in its own n-well tied to the tail. Its offset is
* stored at the outputs, so it is sized for noise at the least gate area.
* A full-scale MSB trial takes VTOP near VSS and puts XM1 in triode, so its
* channel follows OUT1N, which settles through the 43 kohm load, and VTOP
* follows through XM1's gate. A larger gate area missed settle's down pair
* (see doc/notes).
XM1 OUT1N INP TAIL TAIL sg13_lv_pmos w=32u l=0.25u ng=4 as=6.72p ad=6.08p ps=37.68u pd=33.52u
XM2 OUT1P INN TAIL TAIL sg13_lv_pmos w=32u l=0.25u ng=4 as=6.72p ad=6.08p ps=37.68u pd=33.52u

* loads, 43 kohm sets the output level near 0.4 V, low enough for the
* second stage's tail at slow_cold
XR1 OUT1P VSS VSS rppd w=1u l=163u b=0
XR2 OUT1N VSS VSS rppd w=1u l=163u b=0

* first stage clamp
* Off near balance. A full-scale MSB step puts the whole tail into one load,
* whose output then rose to 0.97 V at slow, -40 C and 1.32 V and took over
* 30 ns to recover.
XMC1 OUT1P OUT1P OUT1N VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2 OUT1N OUT1N OUT1P VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage, in its own n-well tied to TAIL2
* 30 kohm at 10 uA a side puts the outputs near 0.3 V, which leaves room for
* the first stage's offset times both gains while it is stored, and keeps the
* stage fast enough to leave its limit within a few ns.
XM3 OUT2N OUT1P TAIL2 TAIL2 sg13_lv_pmos w=32u l=0.5u ng=4 as=6.72p ad=6.08p ps=37.68u pd=33.52u
XM4 OUT2P OUT1N TAIL2 TAIL2 sg13_lv_pmos w=32u l=0.5u ng=4 as=6.72p ad=6.08p ps=37.68u pd=33.52u
XR3 OUT2P VSS VSS rppd w=1u l=116u b=0
XR4 OUT2N VSS VSS rppd w=1u l=116u b=0
* second stage clamp
* Without it a run of saturated decisions of one sign swung OUT2P/OUT2N so
* far that the coupled latch inputs dipped to -0.12 V at fast_hot, the
* storage switch leaked, and the next decisions moved by 0.2 LSB.
XMC3 OUT2P OUT2P OUT2N VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC4 OUT2N OUT2N OUT2P VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output offset storage
* While RST is high VTOP and VH sit at VCM, so both stages show only their
* own offset, which the coupling caps hold once RST falls. The latch side is
* reset to VB. The Metal5 plate goes on the driven side.
XCC1 OUTP OUT2P cap_cmim w=16u l=16u
XCC2 OUTN OUT2N cap_cmim w=16u l=16u
XMS1 OUTP RST VB VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2 OUTN RST VB VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* latch input level
* 5 uA into 80 kohm of rppd gives about 0.4 V, where the latch's PMOS pair
* decides 0.42 mV within 13 ns at the slow corners. Resetting to VCM instead
* drew the stages' swings during tracking from VCM's 1 kohm and cost 0.1 LSB
* of tracking error at slow_cold (see doc/notes).
XMT5 VB IBIAS VDD VDD sg13_lv_pmos w=20u l=1u ng=4 as=4.6p ad=3.8p ps=27.32u pd=21.52u
XRB VB VSS VSS rppd w=1u l=310u b=0
XCB VB VSS cap_cmim w=20u l=20u

* equaliser
* XMQ1 shorts the first stage's outputs from CLKC falling until DN, CLKB
* through an RC of about 20 ns, crosses the inverter threshold, 11.6 to
* 15.2 ns later over the corners. Each new trial drives both stages into
* their limits while the DAC moves, and their recovery from there still
* showed at the next decision (see doc/notes). The second stage is left
* free, because its outputs rest at the stored offset times its gain.
XMI1 CLKB CLKC VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI2 CLKB CLKC VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* delay, about 135 kohm on 145 fF
XRD CLKB DN VSS rppd w=1u l=520u b=0
XCD DN VSS cap_cmim w=9.8u l=9.8u
XMD1 DNB DN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD2 DNB DN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD3 DD DNB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD4 DD DNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* EQ = NOR(CLKC, DD)
XMN1 EQM CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 EQ DD EQM VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3 EQ CLKC VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4 EQ DD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* equaliser at the start of RST
* EQR is high from RST rising until RD, RST through about 135 kohm on
* 296 fF, crosses the inverter threshold: 28 to 43 ns over the corners.
* The sampling edge kicks the first stage into its limit, and at the slow
* corners the stored offset had not settled from there by the end of RST,
* which left 0.13 LSB that depended on the last trial (see doc/notes).
* The second stage must settle after release, before RST falls. With
* 580 fF (79 ns at slow_hot) its stored offset was still moving, and the
* first conversion after reset, which has no pulse, read 0.15 LSB apart.
XMR1 RSTB RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMR2 RSTB RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRR RST RD VSS rppd w=1u l=520u b=0
XCR RD VSS cap_cmim w=14u l=14u
* EQR = NOR(RSTB, RD)
XMR3 EQRM RSTB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4 EQR RD EQRM VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR5 EQR RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR6 EQR RD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* switches across the first stage's outputs, one for each equaliser
XMQ1 OUT1P EQ OUT1N VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ2 OUT1P EQR OUT1N VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends preamp

* Plasar comparator preamplifier: PMOS pair with rppd loads
.subckt preamp INP INN OUTP OUTN IBIAS VDD VSS

* bias mirror, 10 uA in, 18.75 uA tail
* Fingers of 5 um: single fingers much wider than 10 um model a far higher |VT|.
XMB IBIAS IBIAS VDD VDD sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMT1 TAIL IBIAS VDD VDD sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMT2 TAIL IBIAS VDD VDD sg13_lv_pmos w=35u l=1u ng=7 as=7.4p ad=7.4p ps=42.96u pd=42.96u

* input pair in its own n-well tied to the tail
* W L of 64 um2 keeps the pair near 0.39 mV sigma. L = 0.5 um, because at
* L = 1 um the pair's gate load on VTOP and VH and its induced gate noise put
* the comparator over its noise row at fast_hot.
XM1 OUTN INP TAIL TAIL sg13_lv_pmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u
XM2 OUTP INN TAIL TAIL sg13_lv_pmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u

* loads, 50 kohm sets the output level near 0.5 V
XR1 OUTP VSS VSS rppd w=1u l=190u b=0
XR2 OUTN VSS VSS rppd w=1u l=190u b=0

* output clamp
* Off near balance. A full-scale MSB step puts the whole tail into one load,
* whose output then rose to 0.97 V at slow, -40 C and 1.32 V, left its input
* device in triode with the drain junction near forward bias, and took over
* 30 ns to recover while VH drifted with it. The clamp holds the outputs
* within a threshold of each other.
XMC1 OUTP OUTP OUTN VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2 OUTN OUTN OUTP VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends preamp

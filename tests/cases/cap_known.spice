* Test array for cap_report: known couplings in fF, bridge as the cap_cmim of cap_header.spice (78.40935 fF)
.subckt dac_array VTOP VX B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BX VREFN VSS

* MSB bank
C9 VTOP B9 2400f
C8 VTOP B8 1200f
C7 VTOP B7 600f
C6 VTOP B6 300f
C5 VTOP B5 150f
C4 VTOP B4 75f
CX VTOP BX 75.5f

* LSB bank and CREF
C3 VX B3 600f
C2 VX B2 300f
C1 VX B1 150f
C0 VX B0 75f
CREF VX VREFN 75.4f

* bridge and the other couplings across it
XCS VX VTOP cap_cmim w=7.23u
+ l=7.23u
CTX VX VTOP 1.3f

* VTOP to fixed nets, to the global ground, and to VSS through a floating piece
CTOP_VSS VTOP VSS 25f
CTOP_VREFN VTOP VREFN 2f
CTOP_B3 VTOP B3 0.7f
CTOP_B2 VTOP B2 0.4f
CTOP_B1 VTOP B1 0.25f
CTOP_B0 VTOP B0 0.15f
CTOP_GND VTOP 0 3f
CTOP_FLOAT VTOP FLOAT 2f
CFLOAT_VSS FLOAT VSS 2f

* VX to fixed nets
CX_VSS VX VSS 5f
CX_B9 VX B9 0.3f
CX_B4 VX B4 0.6f
CX_BX VX BX 0.2f

* bottom plates, in no figure
CB9_VSS B9 VSS 36f
CB8_B9 B8 B9 0.9f
.ends dac_array

* dac_array with ideal capacitors: Co = 75 fF, each bank as one capacitor, Cs = 16/15 Co
* Hand-written for tests/test_array_dnl.py; the bridge value is set by the test.
.param cbridge = 80f

.subckt dac_array VTOP VX B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BX VREFN VSS
C9 VTOP B9 2400f
C8 VTOP B8 1200f
C7 VTOP B7 600f
C6 VTOP B6 300f
C5 VTOP B5 150f
C4 VTOP B4 75f
CX VTOP BX 75f
C3 VX B3 600f
C2 VX B2 300f
C1 VX B1 150f
C0 VX B0 75f
CREF VX VREFN 75f
CS VX VTOP {cbridge}
.ends dac_array

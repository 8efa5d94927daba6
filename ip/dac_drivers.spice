* Bottom-plate drivers, split-gate inverters from VREFP and VREFN

.subckt dac_drivers B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BX
+ PG10 PG9 PG8 PG7 PG6 PG5 PG4 PG3 PG2 PG1 PG0
+ NG10 NG9 NG8 NG7 NG6 NG5 NG4 NG3 NG2 NG1 NG0
+ VREFP VREFN VDD VSS

* The PMOS sees only 0.9 V of VSG, so it gets twice the NMOS width.
* B9 sets the MSB step. The other drivers carry the return current of the same
* step, so they scale with their capacitors too.
* Widths follow the driven capacitance down to near minimum for 2 Co and below.
* Bulks stay on the rails, because the plates move between VREFN and VIN.

* B9, 32 Co
* Its PMOS is three times the usual ratio. In the first trial B9 rises from
* the sampled input while B8..B4 and BX fall, and a PMOS of 3.6 um lost that
* race, so VTOP dipped to -0.134 V at typ and the off VTOP switch conducted.
XP9 B9 PG9 VREFP VDD sg13_lv_pmos w=10.8u l=0.13u ng=2 as=3.672p ad=1.836p ps=22.96u pd=11.48u
XN9 B9 NG9 VREFN VSS sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u

* B8, B7 and B6 have B9's PMOS ratio too. At the usual ratio the rising
* plate of a bit-8 or bit-7 trial lagged the falling one, VTOP swung about
* 200 LSB the wrong way, and at slow_hot it was still 0.19 LSB off when the
* comparator decided (see doc/notes). At B8 it also kept VTOP from falling
* below VH when bit 9 is cleared (settle, step pair).

* B8, 16 Co
XP8 B8 PG8 VREFP VDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u
XN8 B8 NG8 VREFN VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* B7, 8 Co
XP7 B7 PG7 VREFP VDD sg13_lv_pmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u
XN7 B7 NG7 VREFN VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u

* B6, 4 Co
XP6 B6 PG6 VREFP VDD sg13_lv_pmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u
XN6 B6 NG6 VREFN VSS sg13_lv_nmos w=0.22u l=0.13u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u

* B5, B4 and BX, 2 Co and 1 Co at the unit driver
XP5 B5 PG5 VREFP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN5 B5 NG5 VREFN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP4 B4 PG4 VREFP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN4 B4 NG4 VREFN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPX BX PG10 VREFP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNX BX NG10 VREFN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* LSB bank
* Its steps reach VTOP through the bridge at a sixteenth, so half the MSB side's widths do.
XP3 B3 PG3 VREFP VDD sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XN3 B3 NG3 VREFN VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XP2 B2 PG2 VREFP VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XN2 B2 NG2 VREFN VSS sg13_lv_nmos w=0.22u l=0.13u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XP1 B1 PG1 VREFP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN1 B1 NG1 VREFN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP0 B0 PG0 VREFP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN0 B0 NG0 VREFN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends dac_drivers

Sampling front end
==================

The input is sampled on the bottom plates of the MSB bank and CX. A
bootstrapped NMOS switch (``ip/bootswitch.spice``) connects VIN to B9..B4 and
BX while SMP is high, and ``ip/dac_reset.spice`` holds the top plates VTOP and
VX and the replica node VH at VCM while RST is high. RST falls first, at the
rising edge of cycle 2, and that edge sets the sample. SMP falls half a cycle
later, so the legs open on plates whose top is already floating and their
charge injection does not reach VTOP. VH is reset by a scaled copy of the VTOP
switch on the same edge and carries the same pedestal to the preamp's INN.

Every figure on this page comes from a schematic simulation with the kit's
corner models. The corners are those of the project (typ, slow and fast at
-40 and 125 C, VDD from 1.08 to 1.32 V).

Ports
-----

=========== ========================================== ===========================================
cell        ports, in order                            notes
=========== ========================================== ===========================================
bootswitch  VIN B9 B8 B7 B6 B5 B4 BX SMP VDD VSS       SMP high tracks; SMP is a 0 to VDD logic level from a kit buffer and sees an estimated 3 fF
dac_reset   VTOP VX VH VCM RST VSS                     RST high resets; the three gates load RST with an estimated 25 fF plus 5 fF of wire
=========== ========================================== ===========================================

Bootstrapped switch
-------------------

The core is the usual five-phase bootstrap. In hold, a PMOS (XMPC) charges the
top plate TOP of the 0.5 pF boost capacitor to VDD while BOT and the leg gate
GATE sit at VSS. When SMP rises, the gate of XMPT is pulled down to BOT, XMPT
connects TOP to GATE, and XMNI2 lifts BOT to VIN, so GATE rides about 0.92 VDD
above VIN. XMNP and XMNQ keep the gate of XMPT at BOT through the track phase,
which limits XMPT to one boost step across any pair of terminals. When SMP
falls, GATE is discharged through XMNG and XMNR in series. XMPM lifts their
middle node to VDD in track, because otherwise XMNG would see GATE minus
VDD + VT, which reached 1.20 V at slow_cold against a bound of 1.18 V.

The charger XMPC is gated by GATE rather than by a clock, so it conducts
whenever GATE is low. A core that powers up with SMP already high still charges
TOP to VDD, but with BOT at VIN it gets only VDD - VIN of boost, which gives
0.39 V of gate drive at fast_cold with VIN = 0.6 V. The first hold phase
restores the full charge (1.18 V of drive afterwards). The converter holds SMP
low while RST_N is low, so this case does not arise in normal use.

The boost capacitor is one cap_cmim of 18.2 x 18.2 um (about 500 fF) with its
Metal5 bottom plate on BOT, which is always driven.

The legs are minimum-length NMOS with a unit of 0.2 um, so their widths follow
the capacitors (32, 16, 8, 4, 2, 1 and 1 units, 12.8 um in all) and each leg
has the same time constant. At slow_cold the legs in parallel give 106 ohm at
VIN = 0.9 V, which leaves most of the tracking loop's share for the reset
switch. The bulks are at VSS, so gate to bulk reaches VIN + 0.92 VDD while the
channel is on, which the reliability rule exempts.

In steady state the largest leg voltages at fast_cold are 1.22 V (VGS and VGD)
and 0.91 V (VDS), and the core's largest is 1.34 V, against a bound of 1.42 V.
We expected the leg gate to reach VIN + 0.92 VDD over plates still at 0 V on
the turn-on edge, but with a 1 kohm source and no outside capacitor the legs
pull VIN down to the plates before GATE is boosted. No leg exceeds the bound on
that edge. A stiffer input source would bring the overstress back for a few
nanoseconds.

========= ============= ==========================================================
device    W/L (um)      role
========= ============= ==========================================================
XMPI/XMNI 0.6/0.13, 0.3 SMP inverter
XCB       18.2 x 18.2   boost capacitor, about 0.5 pF
XMPC      1/0.13        charges TOP in hold, gated by GATE
XMNB      1/0.13        BOT to VSS in hold
XMNG/XMNR 1/0.13 each   GATE to VSS in hold, XMNG takes the boosted voltage
XMPM      0.3/0.13      MID to VDD in track
XMPT      1/0.13        TOP to GATE in track
XMNI2     1/0.13        BOT to VIN in track, gated by GATE
XMNP/XMNQ 0.6, 0.3/0.13 gate of XMPT to BOT in track
XMPP      0.3/0.13      gate of XMPT to TOP in hold, kept weak as it fights XMNP at SMP rising
XM9..XMX  6.4 down to   legs, 0.2 um a unit
          0.2/0.13
========= ============= ==========================================================

Top-plate reset
---------------

All three switches are NMOS at L = 0.13 um with their gates on RST. Longer
devices in this kit have a lower threshold and leak more, so minimum length is
also the low-leakage choice. CH is one cap_cmim of 40 x 40 um (2.41 pF) from VH
to VSS.

The VTOP switch sets every budget of the block. At VCM = 0.45 V its gate drive
is only 0.63 V at slow_cold, while at fast_hot it must stay off with VTOP near
0.05 V in the first trial. In DC operating points of single minimum-length
devices from 2 to 40 um wide (a characterization run, not kept as a
testbench), the product of the on-resistance at slow_cold (VGS = 0.63 V) and
the off current at fast_hot (VGS = -0.04 V, VDS = 0.41 V) stays near 20 uV,
and near 14 uV for two devices in series. A 0.4 kohm switch would therefore
leak about 50 nA, some three times the quarter LSB a cycle. We took 7.5 um,
which keeps the leakage inside its budget and gives 1.2 kohm at slow_cold. At
10 um the leakage testbench gave 0.32 LSB a cycle at fast_hot.

The VX switch (2.05 um) and the VH switch (3.9 um) are the VTOP switch scaled
by the capacitance on their nodes, so the three nodes step alike at RST falling.
The step on VX then puts no charge across the bridge, and the step on VH
cancels the one on VTOP at the comparator.

Results
-------

Budgets are those of the block. A miss is marked. LSB figures are referred to
the converter's input (1 LSB = 0.879 mV).

=============================================== ==================== ================== ============================= =========
figure                                          budget               deck               result (corner)               status
=============================================== ==================== ================== ============================= =========
legs in parallel, VIN = 0.9 V                   at most 400 ohm      boot_stress.sp     106 ohm (slow_cold)           met
bootswitch current at 1 MS/s                    at most 4 uA         boot_stress.sp     0.11 uA (typ), 0.13 uA        met
                                                                                        (fast_cold)
largest steady device voltage                   at most VDD + 0.1 V  boot_stress.sp     1.34 V of 1.42 V (fast_cold)  met
leg voltages above VDD + 0.1 V, turn-on edge    recorded             boot_stress.sp     0 ns (fast_cold)              recorded
core voltages above VDD + 0.1 V, turn-on edge   recorded             boot_stress.sp     0.08 to 0.11 ns (fast_cold)   recorded
VTOP switch on-resistance at VCM                at most 400 ohm      reset.sp           1199 ohm (slow_cold)          missed
pedestal after the replica                      at most 0.2 LSB      reset.sp           -0.005 (typ), -0.010          met
                                                                                        (fast_cold)
VTOP charge loss, first trial, 62.5 ns          at most 0.25 LSB     leak.sp            0.21 LSB (fast_hot)           met
VTOP charge loss, 625 ns (check)                at most 0.25 LSB     leak.sp            2.1 LSB (fast_hot)            missed
tracking, 0.84 V rising step                    at most 0.25 LSB     track.sp           -141.5 LSB (slow_cold)        missed
tracking, 0.84 V falling step                   at most 0.25 LSB     track.sp           0.28 LSB (slow_cold)          missed
VIN falls 31 ns early, while SMP is high        reported             track.sp           -23.7 LSB (slow_cold)         allowed
=============================================== ==================== ================== ============================= =========

The reset testbench gives the steps at RST falling and the pedestal at every
corner that we ran. Without the replica the pedestal would be 1.2 to 2.7 LSB.

=========== ============ =========== ============== =================== ===========
corner      VTOP (mV)    VH (mV)     pedestal (LSB) without VH (LSB)    VTOP switch
=========== ============ =========== ============== =================== ===========
typ         -1.472       -1.468      -0.005         -1.83               273 ohm
fast_cold   -2.124       -2.116      -0.010         -2.66               147 ohm
fast_hot    -2.185       -2.183      -0.003         -2.70               168 ohm
slow_cold   -0.971       -0.977      0.007          -1.21               1199 ohm
=========== ============ =========== ============== =================== ===========

The leakage testbench holds VTOP at its first-trial value, which it takes from
an array loaded by the preamp pair. The highest judged input (959.5 LSB) puts
VTOP near 0.1 V and loses far less.

=========== ============ ============= ============= ==================== ======================
corner      VTOP (V)     62.5 ns (LSB) 625 ns (LSB)  VTOP at 959.5 LSB    62.5 ns at 959.5 LSB
=========== ============ ============= ============= ==================== ======================
fast_hot    0.049        0.21          2.1           0.100                0.056
typ         0.043        0.0007        0.007         0.095                0.0001
fast_cold   0.047        0.0001        0.001         0.098                below 0.0001
slow_cold   0.039        below 0.0001  below 0.0001  0.091                below 0.0001
=========== ============ ============= ============= ==================== ======================

The tracking testbench samples through the 1 kohm source and the 1 kohm VCM
source with the cycle-map timing. The 128 LSB case is the step between the DC
inputs of the converter testbench. "Hold" lets VIN fall 2 ns after SMP, and
"early" lets it fall at RST falling while SMP is still high.

=========== ================ ================= ============== ============= ==============
corner      rising 0.84 V    falling 0.78 V    rising 128 LSB hold (LSB)    early (LSB)
=========== ================ ================= ============== ============= ==============
slow_cold   -141.5           0.28              -0.118         below 0.001   -23.7
slow_hot    -1.56            0.15              -0.036         below 0.001   -26.8
typ         -0.061           0.025             -0.004         below 0.001   -33.5
fast_cold   -0.008           0.006             -0.001         below 0.001   -38.4
fast_hot    -0.008           0.014             -0.001         below 0.001   -68.8
=========== ================ ================= ============== ============= ==============

Misses
------

The rising step fails because the legs move the plates within a few
nanoseconds, which throws VTOP up to about VCM + 0.8 V. The VTOP switch then
has to return that charge with 0.63 V of gate drive against a source at VCM,
and at slow_cold it saturates at a few tens of microamps, so its small-signal
resistance hardly matters. With a 20 um switch an earlier version of the
tracking testbench (without the preamp load) still gave -0.8 LSB at slow_cold.
The falling step is far milder, because VTOP then goes below VSS and the switch
turns on hard, but it still misses by 0.03 LSB at slow_cold. The
on-resistance of 1.2 kohm misses its 0.4 kohm budget for the same reason.

No width meets both the tracking and the leakage budgets with a gate driven
from RST. Both would be met by a switch whose gate is boosted to about
VCM + VDD while RST is high. That needs VDD on dac_reset (or a boosted RST from
the logic side), which is a change of the block's ports.

The 625 ns leakage check assumes that VTOP stays near 0.05 V for all ten
decisions. In a conversion it does so only during the first trial, and the
highest judged input loses 0.056 LSB there.

Testbenches
-----------

======================== ============================================================ ==========================================
deck                     what it does                                                 corners run
======================== ============================================================ ==========================================
benches/reset.sp         steps on VTOP and VH at RST falling, pedestal, VTOP switch   typ, fast_cold, fast_hot, slow_cold
                         resistance
benches/leak.sp          charge through the off VTOP switch at the first-trial VTOP   typ, fast_cold, fast_hot, slow_cold
benches/track.sp         sampling error after input steps and early input changes     typ, fast_cold, fast_hot, slow_cold,
                                                                                      slow_hot
benches/boot_stress.sp   device voltages of every leg and the core, on-resistance,    fast_cold, slow_cold, typ
                         supply current, start-up
======================== ============================================================ ==========================================

The reset, leakage and tracking testbenches put a kit PMOS pair sized as the
preamp's input pair (128/1 um) on VTOP and VH, because its gate capacitance
changes the gain from the plates to VTOP by about 6 %. The boot stress
testbench drives the plates with ``dac_drivers`` so that their edges are
realistic. An ideal switch there pulled GATE 0.18 V below VSS through the leg
overlap capacitance.

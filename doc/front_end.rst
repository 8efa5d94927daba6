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

The front-end blocks are schematics, and every testbench on this page loads
them with the extracted DAC array. The figures come from the clean-clone CI
run of commit 1268fdc (run CI below) with the kit's corner models where a
testbench of that run prints them, and from dev runs of the block testbenches
otherwise. The corners are those of the project (typ, slow and fast at -40
and 125 C, VDD from 1.08 to 1.32 V).

Ports
-----

=========== ========================================== ===========================================
cell        ports, in order                            notes
=========== ========================================== ===========================================
bootswitch  VIN B9 B8 B7 B6 B5 B4 BX SMP VDD VSS       SMP high tracks; SMP is a 0 to VDD logic level from a kit buffer and sees an estimated 3 fF
dac_reset   VTOP VX VH VCM RST VDD VSS                 RST high resets; RST drives an inverter and one gate of the booster, about 5 fF with wire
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
and 0.94 V (VDS), and the core's largest is 1.34 V, against a bound of 1.42 V
(boot stress testbench, run CI).
We expected the leg gate to reach VIN + 0.92 VDD over plates still at 0 V on
the turn-on edge, but with a 1 kohm source and no outside capacitor the legs
pull VIN down to the plates before GATE is boosted. With every plate at one
level, as boot_stress starts them, no leg exceeds the bound on that edge. With
the plates at a code, as after a conversion, the large plates can hold VIN up,
and the smaller legs then exceed the bound briefly on the turn-on edge. A
stiffer input source would bring the overstress back for a few nanoseconds.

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

The three switches are NMOS at L = 0.13 um. Longer devices in this kit have a
lower threshold and leak more, so minimum length is also the low-leakage
choice. CH is one cap_cmim of 57.7 x 57.7 um (5.0 pF at typ) from VH to
VSS, near VTOP's own 5.0 pF, which lowers cratio and VH's coupling to the
preamp's tail (review finding M1). With CH on VCM's 1 kohm, the track row at
slow_cold stays within its limit (review finding N5).

The switches share one gate, GATE, which a booster lifts to about VCM + VDD
while RST is high. The booster is a copy of the bootstrap core of the input
switch with VCM in place of VIN. While RST is low, XMPC charges the top plate
of XCB (16 x 16 um, 0.39 pF) to VDD with its bottom plate at VSS, and GATE is
held at VSS through XMNG and XMNR. When RST rises, XMPT joins the charged
capacitor to GATE and XMNV lifts its bottom plate to VCM. With about 25 fF of
switch gates and wire on GATE, 90 % of the boost reaches the switches.

A gate on RST itself would leave the VTOP switch only VDD - VCM of drive. At
slow_cold that is 0.63 V, and the switch then saturates at a few tens of
microamps when the legs throw VTOP up by about 0.8 V after a full-scale input
step (see ``doc/notes.rst``). With the boosted gate the drive is the same at
every VCM, and the off state is unchanged, because GATE is at VSS while RST is
low. The VTOP switch could therefore be made narrow for leakage. At 4 um it
gives 281 ohm at slow_cold and loses 0.183 LSB in the first trial at fast_hot
(run CI).

The booster is charged only while RST is low. In reset RST is high, so the
logic spends the first cycle after RST_N is released with RST low (a
precharge cycle) before it starts the first conversion. Without that cycle the
first conversion after reset sampled with an unboosted gate and was off by 32
to 47 codes at slow_cold.

The VH switch is the VTOP switch scaled by the capacitance on VH, so the two
nodes step alike at RST falling and the step on VH cancels the one on VTOP
at the comparator. CH is close to VTOP's capacitance, so the scaled width is
the VTOP switch's 4 um. It is drawn at 3.8 um, so VH steps 0.10 to 0.15 LSB
less than VTOP over the corners (reset testbench, run CI), and that remainder
offsets the input kick that the 1 kohm source leaves on the held input
(``doc/notes.rst``, the sampled input's offset budget).

VX must step alike as well, so that no charge crosses the bridge, but it
needs a switch of its own kind. When the LSB bank is high, VX rises to about
1.24 V, which is more than VDD + 0.1 V (1.18 V at 1.08 V) above a gate at
VSS. The VX switch is therefore two NMOS in series. XMX1 on VX has its own
gate GATEX, which XMPX lifts with GATE from the boost capacitor while RST is
high, and which XMNGX and XMNRX return to VCM while RST is low, so the gate
of XMX1 is never more than VX - VCM below VX. XMX2 on VCM shares GATE and
blocks when VX is below VCM. At RST falling GATE falls first, so XMX2 sets
the sample, and the charge of both devices lands on VX and on the node
between them (VXMID, left at 0.2 to 0.3 V). XMX1's channel therefore sees VX
less VXMID, at most 0.96 V at slow_cold. The widths (0.6 and 1.1 um) were
chosen for a VX step equal to the VTOP step, which holds within 0.14 mV at
every corner of the reset testbench in run CI. For example, at typ VTOP steps
by -1.78 mV and VX by -1.69 mV. GATEX is a load on the boost capacitor, so the
boosted gate sits 18 mV lower than with one VX switch (reset testbench at
typ).

========= ============= ==========================================================
device    W/L (um)      role
========= ============= ==========================================================
XMPI/XMNI 0.6/0.13, 0.3 RST inverter
XCB       16 x 16       boost capacitor, about 0.39 pF
XMPC      1/0.13        charges TOP while RST is low, gated by GATE
XMNB      1/0.13        BOT to VSS while RST is low
XMNG/XMNR 2/0.13 each   GATE to VSS while RST is low, XMNG takes the boosted voltage
XMPM      0.3/0.13      MID to VDD while RST is high
XMPT      1/0.13        TOP to GATE while RST is high
XMNV      1/0.13        BOT to VCM while RST is high, gated by GATE
XMNP/XMNQ 0.6, 0.3/0.13 gate of XMPT to BOT while RST is high
XMPP      0.3/0.13      gate of XMPT to TOP while RST is low
XMT       4/0.13        VTOP switch
XMX1      0.6/0.13      VX switch on VX, gate GATEX
XMX2      1.1/0.13      VX switch on VCM, gate GATE
XMPX      0.5/0.13      TOP to GATEX while RST is high
XMNGX     1/0.13        GATEX to MIDX while RST is low, takes the boosted voltage
XMNRX     1/0.13        MIDX to VCM while RST is low
XMH       3.8/0.13      VH switch, trimmed with CH against reset_pedestal and sample_offset
XCH       57.7 x 57.7   hold capacitor, 5.0 pF at typ
========= ============= ==========================================================

Results
-------

Budgets are those of the block. A miss is marked. LSB figures are referred to
the converter's input (1 LSB = 0.879 mV). Every figure comes from run CI,
with the schematic blocks, the real preamp and latch on VTOP and VH, and the
extracted array.

=============================================== ==================== ================== ============================= =========
figure                                          budget               deck               result (corner)               status
=============================================== ==================== ================== ============================= =========
legs in parallel, VIN = 0.9 V                   at most 400 ohm      boot_stress.sp     106 ohm (slow_cold)           met
bootswitch current at 1 MS/s                    at most 4 uA         boot_stress.sp     0.12 uA (slow_cold), 0.13 uA  met
                                                                                        (fast_cold)
largest steady device voltage                   at most VDD + 0.1 V  boot_stress.sp     1.34 V of 1.42 V (fast_cold), met
                                                                                        1.10 V of 1.18 V (slow_cold)
VX switch and GATEX devices, steady             at most VDD + 0.1 V  boot_stress.sp     0.99 V of 1.18 V (slow_cold), met
                                                                                        1.18 V of 1.42 V (fast_cold)
leg voltages above VDD + 0.1 V, turn-on edge    recorded             boot_stress.sp     0 ns (both) (every plate at   recorded
                                                                                        one level); with the plates
                                                                                        at a code the smaller legs
                                                                                        exceed the bound briefly
core voltages above VDD + 0.1 V, turn-on edge   recorded             boot_stress.sp     0.10 to 0.12 ns (fast_cold),  recorded
                                                                                        0.24 to 0.32 ns (slow_cold)
VTOP switch on-resistance at VCM                at most 400 ohm      reset.sp           281 ohm (slow_cold), 324 ohm  met
                                                                                        (slow_hot)
pedestal after the replica                      at most 0.2 LSB      reset.sp           -0.147 LSB (fast_hot)         met
VTOP charge loss, first trial, 62.5 ns          at most 0.25 LSB     leak.sp            0.183 LSB (fast_hot)          met
VTOP charge loss, 625 ns (check)                at most 0.25 LSB     leak.sp            1.83 LSB (fast_hot)           missed
tracking, 0.84 V rising step                    at most 0.25 LSB     track.sp           -0.186 LSB (slow_cold)        met
tracking, 0.78 V falling step                   at most 0.25 LSB     track.sp           0.149 LSB (slow_cold)         met
VIN falls 2 ns after SMP                        at most 0.25 LSB     track.sp           0.003 LSB (fast_hot)          met
VIN falls at RST falling, while SMP is high     reported             track.sp           -74 LSB (slow_cold), -113 LSB not allowed
                                                                                        (fast_hot)
=============================================== ==================== ================== ============================= =========

The 400 ohm budget of the VTOP switch is the one that the block's share of the
tracking loop leaves. The plan's 0.9 kohm would not settle a full-scale step
once VCM's own 1 kohm is counted in the loop (review case S1).

The reset testbench gives the steps at RST falling and the pedestal at every
corner. Without the replica the pedestal would be 1.5 to 2.7 LSB. The
replica is trimmed about 0.1 LSB short of the VTOP switch on purpose. The
pedestal left (-0.10 to -0.15 LSB) offsets the input kick of the 1 kohm
source, so sample_offset, the sum that the converter sees, stays within -0.10
to -0.15 LSB.

=========== ============ =========== =========== ============== =================== ===========
corner      VTOP (mV)    VH (mV)     VX (mV)     pedestal (LSB) without VH (LSB)    VTOP switch
=========== ============ =========== =========== ============== =================== ===========
typ         -1.781       -1.674      -1.693      -0.127         -2.12               210 ohm
slow_hot    -1.341       -1.251      -1.308      -0.107         -1.60               324 ohm
slow_cold   -1.276       -1.190      -1.276      -0.102         -1.52               281 ohm
fast_hot    -2.258       -2.136      -2.266      -0.147         -2.70               212 ohm
fast_cold   -2.283       -2.164      -2.150      -0.142         -2.73               161 ohm
=========== ============ =========== =========== ============== =================== ===========

The leakage testbench holds VTOP at its first-trial value, which it reads
just before the bit-9 decision from an array loaded by the preamp and the
latch (21.5 mV at fast_hot for an input at VREF in run CI). The highest
judged input (959.5 LSB) puts VTOP at 75 mV and loses 0.046 LSB in the first
trial. The 625 ns check assumes that VTOP stays at its lowest for all ten
decisions, which it does only during the first trial.

The tracking testbench samples through the 1 kohm source and the 1 kohm VCM
source with the cycle-map timing. The 128 LSB case is the step between the DC
inputs of the converter testbench. "Hold" lets VIN fall from 0.84 V to 0.06 V
2 ns after SMP falls, and "early" lets it fall at RST falling while SMP is still
high.

=========== ================ ================= ============== ============= ==============
corner      rising 0.84 V    falling 0.78 V    rising 128 LSB hold (LSB)    early (LSB)
=========== ================ ================= ============== ============= ==============
slow_cold   -0.186           0.149             -0.026         below 0.001   -74
fast_hot    -0.032           0.032             -0.008         0.003         -113
=========== ================ ================= ============== ============= ==============

Misses
------

The 625 ns leakage check misses, as explained above. No row judges it. In
run CI the converter's own runs (conv_corners, conv_step, three mismatch
samples at every corner) stay within 1 LSB (review finding M1).

An input that changes while SMP is still high is outside the interface. The
legs then pull the floating VTOP below VSS, the off VTOP switch conducts, and
the sample is lost. The rule that VIN holds until SMP falls is stated in the
README's interface section.

Testbenches
-----------

======================== ============================================================ ==========================================
deck                     what it does                                                 corners in the sign-off run
======================== ============================================================ ==========================================
benches/reset.sp         steps on VTOP and VH at RST falling, pedestal, VTOP switch   every corner (row reset_pedestal)
                         resistance
benches/leak.sp          charge through the off VTOP switch at the first-trial VTOP   fast_hot (row leak)
benches/track.sp         sampling error after input steps and early input changes     slow_cold, fast_hot (rows track,
                                                                                      track_hold and track_bound)
benches/boot_stress.sp   device voltages of every leg, the core and dac_reset, VX,    slow_cold, fast_cold (row boot_stress)
                         on-resistance, supply current, start-up
======================== ============================================================ ==========================================

The reset, leakage and tracking testbenches load VTOP and VH with the
preamp and the latch, as the converter does (``doc/benches.rst``), and read
them just before CLKC rises. They hold RST low for their first 50 ns so that
the booster is charged before the first reset phase. The boot stress
testbench has a fifth case in which the LSB bank is at VREFP from cycle 9
until cycle 14, with VIN = 0.45 V and the MSB plates at VREFP, so VX reaches
1.249 V at slow_cold in run CI. The boot stress testbench drives the plates
with ``dac_drivers`` so that their edges are realistic. An ideal switch there
pulled GATE 0.18 V below VSS through the leg overlap capacitance.

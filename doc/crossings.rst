Crossings of the ranges
=======================

The sign-off corners pair slow devices with low supply and fast devices with
high supply, and the passives follow the devices. The crossings run takes each
block's short testbenches to the other combinations that the specification's
ranges allow. It is ``make crossings``, which runs ``signoff run
crossings/plasar_crossings.toml`` outside CI, with the rows of
``signoff/plasar.toml`` copied at every crossing (settle at the slow ones).

============= ======= ======== ======== ===== =====
corner        process VDD (V)  temp (C) res   cap
============= ======= ======== ======== ===== =====
slow_cold_hv  ss      1.32     -40      wcs   wcs
fast_hot_lv   ff      1.08     125      bcs   bcs
slow_bcs      ss      1.08     -40      bcs   bcs
fast_wcs      ff      1.32     125      wcs   wcs
============= ======= ======== ======== ===== =====

In the first and second runs every block was a schematic, the array
included. Since the third run (issue 11) the configuration simulates the
drawn array's extraction, as ``signoff/plasar.toml`` does, and every other
block is a schematic.

First run
---------

The first run missed two rows.

* ``settle`` at slow_cold_hv took 32.2 ns against 30 ns. At the higher supply
  the preamp's output on the side that takes the whole tail rose to 0.97 V
  after the MSB step, which left its input device in triode with its drain
  junction near forward bias, and the recovery took over 30 ns while VH drifted
  with it. With ideal 50 kohm loads the same deck settled in 5.6 ns. The fix is
  an output clamp of two diode-connected NMOS (1/0.5 um) between OUTP and
  OUTN, off near balance (``ip/preamp.spice``). Settling at slow_cold_hv fell
  to 14.65 ns, at typ from 33.9 ns to 14.85 ns, and at slow_cold it is 12.4 ns
  on the extracted array.
* ``comp_noise`` at fast_wcs was 0.2511 LSB against 0.25 LSB. With the clamp's
  load on the preamp outputs it is 0.2492 LSB, so it is met, with little
  margin. That case is kept as a row of the crossings configuration.

The run notes that boot_stress found an operating point only through
ngspice's transient fallback. A lone ``op`` of the same deck at fast_hot_lv
converges by gmin stepping, so it is one of the deck's later cases (each
alters the input and the plate level and runs again), and it has not been
traced yet.

Second run
----------

After the clamp every row is met (SIGNOFF PASS of the crossings
configuration):

============== ================ ================ ================ ================
row            slow_cold_hv     fast_hot_lv      slow_bcs         fast_wcs
============== ================ ================ ================ ================
comp_noise     0.107            0.214            0.121            0.249
settle (ns)    14.65            n/a              9.3              n/a
reset_pedestal -0.021           -0.012           -0.029           0.004
leak           0.000            0.120            0.000            0.113
track          -0.054           -0.020           -0.020           -0.063
track_hold     0.000            0.005            0.000            0.006
track_bound    -0.028           -0.037           -0.002           -0.037
boot_stress V  0.078            0.071            0.069            0.076
latch_decide   6.8              9.1              10.4             7.5
latch_wrong    0                0                0                0
sample_offset  -0.296           -0.246           -0.134           -0.378
============== ================ ================ ================ ================

Figures are in LSB unless the row names a unit, and latch_decide is in ns.
The first run's reset_pedestal, leak, track and boot_stress figures were the
same to the digits shown. sample_offset is held to 0.5 LSB here, while the
sign-off row holds it to the 0.3 LSB systematic budget (see
``doc/notes.rst``).

Third run: the released netlists of issue 11
--------------------------------------------

Issue 11 (review finding M4) reran the crossings on the released netlists,
with the two-stage preamp, CH at 5.0 pF, the replica at 3.8 um, the real
comparator loads in every front-end deck, the memory deck as a row, and
sample_offset held to the sign-off limit of 0.3 LSB.

The first attempt still used the schematic array. Four decks (track at every
crossing, boot_stress at every crossing) ran past signoff's 30-minute
time-out on a machine that carried about three times as many runs as cores,
the memory deck stopped with "timestep too small" at the preamp's delay
inverter (node DNB) on one search step at fast_hot_lv, and sample_offset
missed: -0.54 LSB at fast_wcs and beyond -0.3 LSB at two more crossings. The
replica is trimmed on the drawn array, whose wiring adds to VTOP's
capacitance, so the schematic array leaves VTOP's pedestal larger than VH's.
The configuration now simulates the drawn array, and the whole run was
repeated on a lighter machine (``signoff run
crossings/plasar_crossings.toml``, 565 s of spec time, SIGNOFF FAIL on the
memory row alone):

============== ================ ================ ================ ================
row            slow_cold_hv     fast_hot_lv      slow_bcs         fast_wcs
============== ================ ================ ================ ================
comp_noise     0.071            0.153            0.083            0.131
noise_band (%) 0.25             1.23             0.43             0.83
settle (ns)    12.6             n/a              14.8             n/a
reset_pedestal -0.118           -0.117           -0.097           -0.134
leak           0.000            0.084            0.000            0.073
track          -0.131           -0.043           -0.049           -0.142
track_hold     0.000            0.003            0.000            0.003
track_bound    0.000            -0.010           -0.038           -0.016
boot_stress V  0.083            0.079            0.082            0.082
latch_decide   5.7              7.7              8.9              6.3
latch_wrong    0                0                0                0
sample_offset  -0.157           -0.057           -0.007           -0.198
memory         **0.156**        0                0.031            0
============== ================ ================ ================ ================

Figures are in LSB unless the row names a unit, and latch_decide is in ns.
Every row but one is met with the sign-off limits.

Miss: ``memory`` at slow_cold_hv is 0.156 LSB against 0.1 LSB. The shift is
after the large trial below the input (shift_low_lsb), five steps of the
search's 1/32 LSB, while the large trial above leaves none. At slow_cold, the
sign-off corner with the same devices at 1.08 V, it is 0.063 LSB. At
1.32 V the stages swing further into their clamps, and the second stage,
which the equaliser leaves free, recovers through loads that the wcs
resistor corner makes larger. No attempt on it has been made yet. The row
stays in the crossings configuration, where it fails ``make crossings``, and
the item is on the pending list (``crossings_memory``).

Fourth run: the input pair at 32/0.25 um
----------------------------------------

The crossings were run again (``make crossings``, 11.2 minutes of wall time
and 61.7 minutes of CPU on 8 cores) on commit 588d86b, with the preamp's
input pair at 32/0.25 um, the RST-start equaliser at 28 to 43 ns and the
settle deck's two step pairs. The array is the drawn one, extracted, and
every other block is a schematic. SIGNOFF FAIL on the memory row alone:

============== ================ ================ ================ ================
row            slow_cold_hv     fast_hot_lv      slow_bcs         fast_wcs
============== ================ ================ ================ ================
comp_noise     0.089            0.177            0.101            0.156
noise_band (%) 0.17             0.94             0.30             0.62
settle (ns)    19.85            n/a              18.0             n/a
reset_pedestal -0.129           -0.125           -0.106           -0.143
leak           0.000            0.181            0.000            0.156
track          -0.121           -0.041           -0.045           -0.136
track_hold     0.000            0.003            0.000            0.003
track_bound    -0.001           -0.018           -0.043           -0.026
boot_stress V  0.082            0.077            0.079            0.080
latch_decide   5.8              7.7              9.0              6.3
latch_wrong    0                0                0                0
sample_offset  -0.164           -0.074           -0.006           -0.227
memory         **0.125**        0                0.031            0
============== ================ ================ ================ ================

Figures are in LSB unless the row names a unit, and latch_decide is in ns.
The memory row at slow_cold_hv still misses, at 0.125 LSB against 0.1 LSB,
again after the large trial below the input (shift_low_lsb, four steps of
1/32 LSB). The item stays on the pending list (``crossings_memory``).

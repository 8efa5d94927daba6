DAC array layout
================

The DAC array is the first drawn block of Plasar. ``layout/dac_array.py``
draws it with gdstk into ``build/layout/dac_array.gds`` (``make layout``), and
``signoff/dac_array.toml`` runs the kit's KLayout DRC, Magic's extraction and
netgen's LVS against ``ip/dac_array.spice``. The GDS is built, never
committed. The picture below is made from it by ``layout/plot_array.py``
(``make layout-png``).

.. image:: dac_array.png

Every unit is a cap_cmim of 7.0 x 7.0 um, drawn as the kit's cmim cell draws
it: MIM, a Metal5 bottom plate 0.6 um larger on every side, a 5 x 5 array of
0.42 um Vmim squares on a 1.26 um pitch starting 0.77 um inside the MIM, and a
TopMetal1 top plate 0.35 um inside the MIM. We read that geometry from the
PCell (``SG13_dev``, ``cmim``) in KLayout, and the script places the Vmim array
of any other side, such as the bridge's, by the PCell's own rule. Units and
dummies share one pitch of 11.8 um in both directions, which leaves a 3.6 um
gap between the Metal5 plates. The block is 163.6 x 134.0 um, larger than the
plan's 110 x 110 um, because every gap holds either a strap or four tracks
under a shield (see below).

Floorplan
---------

The map is the ``FLOORPLAN`` table of the script, top row first. A digit is the
bit of the unit's bottom plate, X is CX, R is CREF, S is the bridge Cs and a
dot is a dummy with both plates on VSS.

::

   . . . . . . . . . . . . . .
   . 6 7 8 8 8 8 7 6 . . . . .
   . 8 9 9 9 9 9 9 8 . S . . .
   . 8 9 9 9 9 9 9 8 . R 2 1 .
   . 7 9 9 4 5 9 9 7 . 3 3 2 .
   . 7 9 9 5 X 9 9 7 . 3 3 0 .
   . 8 9 9 9 9 9 9 8 . 3 3 2 .
   . 8 9 9 9 9 9 9 8 . 3 3 1 .
   . 6 7 8 8 8 8 7 6 . . 2 . .
   . . . . . . . . . . . . . .

The active units form one grid of 12 columns and 8 rows inside a ring of
dummies. The MSB bank fills the 8 x 8 region on the left. C9 takes the inner
6 x 6 less its centre, where C5 sits on one diagonal and C4 and CX on the
other, and C8, C7 and C6 share the outer ring of the region. Every MSB bit is
point-symmetric about the centre of the region, so C9 to C5 have their
centroid there, and C4 and CX, one unit each, lie half a pitch from it. The
tenth column is the fence: a column of dummies under a grounded TopMetal1
line. The LSB block of 3 x 8 positions sits on the right of the fence. C3
fills the two columns beside the fence in the second to fifth rows of the
block, C2, C1 and C0 lie on the block's outer column and ends, and Cs sits at
the fence with dummies on its left, right and above and CREF below it. The
seven spare positions of the block are dummies, joined to the ring directly
or through the dummy above them. No unit of C9 or C3 lies in the outermost
row or column of active units.

Wiring
------

The gaps between columns take turns. A strap gap carries a 1.8 um TopMetal1
strap of the top plate over empty field, and a channel carries the bottom
plates on Metal3 tracks under a grounded Metal5 shield. Each active column
has a strap on one side and a channel on the other, so neighbouring columns
are mirror pairs about their shared gap.

================= ================================================================
gap               use
================= ================================================================
ring and M0       VTOP strap
M0 and M1         channel: B6, B7, B8, B9
M1 and M2         VTOP strap
M2 and M3         channel: B4, B5, B8, B9
M3 and M4         VTOP strap
M4 and M5         channel: B5, B8, B9, BX
M5 and M6         VTOP strap
M6 and M7         channel: B6, B7, B8, B9
M7 and fence      VTOP strap
fence and L0      channel: B3, VREFN, and VTOP up to Cs
L0 and L1         VX strap
L1 and L2         channel: B0, B1, B2, B3
L2 and ring       VX strap
================= ================================================================

Every active position holds the same pitch cell. A 2 um TopMetal1 tongue joins
the top plate to the strap at the unit's centre. The bottom plate leaves by a
Metal5 stub into the channel, 1 um above the centre when the channel is on the
right and 1 um below it when on the left, so the stubs of a channel's two
columns never meet. A Via4 0.905 um from the MIM edge takes the stub to a
Metal4 jog that runs under the shield to its net's track, and a Via3 lands it
on the Metal3 track. The tracks run down the channel, under the shield and
never under TopMetal1, and end on Metal2 buses 3 um below the ring, which
carry the labels of B9..B0, BX and VREFN. The straps of VTOP rise over the
MSB region to a bar above the ring, and those of VX over the LSB block to their
own bar, with the fence line running up between the two bars. VTOP, VX and VSS
are labelled on the bars and on the fence line.

Cs keeps its plates as in the schematic (PLUS on VX, MINUS on VTOP), since
netgen does not permute cap_cmim pins. Its tongue goes to the VX strap, and
its Metal5 plate leaves into the fence channel to a track that climbs above
the ring, crosses under the grounded fence line on Metal3 and rises through
a via stack to the last VTOP strap. That crossing is the only wire under a
TopMetal1 line, and it is the bridge's own VTOP connection.

The dummies' Metal5 plates are joined to the shields and along the ring, and
each dummy ties its TopMetal1 plate to Metal5 through a TopVia1 on a tab
outside the ring, or through the line of its column (the two ring columns
and the fence). The LSB block's dummies reach the ring through their
neighbours above or below.

Equal coupling at the edges
---------------------------

Magic gives each unit's bottom plate about 0.74 fF of coupling to its own top
plate net: the fringe of its TopMetal1 plate and tongue over the plate's
margin, the strap beside it, and the fringe of the neighbours' top plates
(Magic's halo is 8 um). A unit beside a dummy misses that last part, because
the dummy's plate is on VSS. In the first extraction of this floorplan the
mid-scale carry read 0.043 LSB more than the 16-code carries from that alone,
because C8 to C6 sit on the edge and C9 does not.

To see it unit by unit, we extracted a scratch copy of the layout without
bottom-plate wiring and with a label on every bottom plate (Magic on its own,
in ``/tmp``). An inner MSB unit had 0.742 fF, a unit in the edge columns
0.737 fF, one in the top or bottom row 0.733 fF and a corner unit 0.729 fF.
Two stubs of the same kind at the grid edge now give every unit the same
coupling:

* The straps beside the ring columns and the fence sit 40 nm nearer their
  active column (``EDGE_SHIFT``), which adds 5 aF to each edge-column unit.
* A unit with a dummy above or below gets a 1.64 um TopMetal1 stub off its
  strap, 1.27 um beyond its Metal5 plate and 1.175 um long (``EDGE_STUB``),
  which adds 8.5 aF.

With both, the banks' sums of coupling differ from C9's per-unit value by
+1.0 aF (C8), +0.5 aF (C7) and +5 aF (C6), which moves no carry by more than
0.002 LSB. The extracted couplings to VTOP are 0.7458 fF a unit for C9, C8, C7,
C5, C4 and CX and 0.7470 fF for C6.

Rules followed
--------------

The script keeps these rules of the kit's deck with the values below.

============================================ =========================================
rule                                         in the array
============================================ =========================================
MIM.c, Metal5 around MIM at least 0.6 um     0.6 um, as the PCell
MIM.d, MIM around Vmim at least 0.36 um      0.77 um, as the PCell
MIM.e, TopMetal1 to MIM at least 0.6 um      1.46 um from a strap to the next MIM
TM1.a and TM1.b, 1.64 um                     straps 1.8 um, 1.75 um from a dummy's plate;
                                             edge stubs 1.64 um
TV1.a to TV1.d                               0.42 um TopVia1, at least 0.29 um of
                                             Metal5 and 0.42 um of TopMetal1 around it
Mn.b and Mn.e, 0.21 and 0.24 um              0.25 um from a stub to the shield
Vn.a and Vn.c                                0.19 um vias with 0.05 um of metal around
Via4 to MIM at least 0.81 um (Magic, MIM.i)  0.905 um
============================================ =========================================

Every shape is on the 5 nm grid. A bridge side that is an odd multiple of
5 nm sits 2.5 nm off its pitch centre, so that its edges stay on the grid. No
solid metal is wide enough for the slit rules (35 x 35 um), and the density
rules are not run on this block.

Results
-------

The figures below are from ``signoff run signoff/dac_array.toml --out
build/helper_layout/run`` on the extracted array. The CPU times are user plus
system time of each tool's command, run again from the command files that
signoff left in that folder.

============ ============================================== ===========
check        result                                         CPU time
============ ============================================== ===========
drc          no violation in the kit's deck                 15.6 s
lvs          81 devices and 15 ports match                  0.1 s
pex          Magic, capacitance only, 830.9 fF of wiring    0.45 s
faults       a C8 unit strapped to B9 fails LVS             2 s (wall)
============ ============================================== ===========

The array's row, ``array_dnl``, is the systematic DNL of the extracted array
without mismatch at the mid-scale carry (511 to 512) and at every 16-code
carry. The deck ``benches/array_dnl.sp`` drives each bottom plate in turn with
1 V of AC at 1 MHz, with BX and CREF at VREFN and both top plates floating on
1 Gohm, and prints VTOP's response as that bit's weight.
``benches/array_dnl.py`` forms the level of every code from the weights and
prints the DNL of all 63 carries (each step over (V(1023) - V(0))/1023, less
one), the mid-scale carry and the largest magnitude, which the row judges.
Each run takes 0.3 s of CPU.

============ ========== ========== ========== ========== ========== ======================
corner       carry 16   carry 64   carry 256  carry 512  worst      limit 0.1 LSB
============ ========== ========== ========== ========== ========== ======================
typ          -0.0058    -0.0047    -0.0068    -0.0072    0.0072     met
slow_cold    -0.0444    -0.0434    -0.0453    -0.0456    0.0456     met
fast_hot     0.0408     0.0420     0.0398     0.0393     0.0420     met
============ ========== ========== ========== ========== ========== ======================

The 16-code carries differ by about 0.002 LSB from one another, so what is
left is the bridge. The spread between the corners comes from the cap
corners: the MIM moves by about 10 % while the extracted wiring does not, so
C_L/15 and Cs drift apart by about 0.29 fF at slow_cold and fast_hot.

The deck's own check, ``tests/test_array_dnl.py``, runs it in ngspice on an
ideal array (``tests/cases/dac_array_ideal.spice``, Cs = 16/15 Co): every
weight agrees with the hand solution of the charge balance to 1e-6 and every
carry is within 1e-5 LSB of zero, and 1 fF more of Cs gives the expected
short steps. The schematic itself (``signoff sim signoff/dac_array.toml
array_dnl --schematic``) now reads -0.44 LSB at every carry, because its Cs is
sized for the extracted parasitics that it does not carry.

Bridge trim
-----------

Cs is trimmed so that Cs + C_TX = C_L/15, where C_TX is every coupling from VX
to VTOP besides Cs and C_L is the capacitance from VX to every net but VTOP.
``benches/cap_report.py`` measures them (``doc/capacitance.rst``), and the
project row ``bridge_trim`` holds the error at typ within one 5 nm step.

The first extraction of this layout, with Cs at 7.230 um, read 0.497 LSB at
every 16-code carry at typ. Scratch runs of the extraction, ``array_dnl`` and
``caps`` with Cs at 7.350 um and 7.345 um gave the step, 0.111 fF and
0.019 LSB for 5 nm, and Cs is now 7.345 um. ``scripts/gen_dac_array.py`` keeps the side, and the layout
script reads it from there, so LVS follows a redraw.

============ ========= ========= ========= ============== ============
corner       Cs        C_TX      C_L       C_L/15 - C_TX  error
============ ========= ========= ========= ============== ============
typ          82.099    0.730     1241.9    82.062         +0.037
slow_cold    90.170    0.730     1359.2    89.881         +0.289
fast_hot     74.034    0.730     1124.7    74.248         -0.214
============ ========= ========= ========= ============== ============

All values are in fF, from ``signoff run`` at typ and from ``signoff sim
signoff/dac_array.toml caps`` at the other corners. The error left at typ is
a third of a grid step. Of C_L, 1205.8 fF is the LSB bank with CREF (it
includes about 0.74 fF of wiring a unit) and 36.1 fF is VX's parasitic to VSS
and the substrate. Shortening the VX straps to the rows that they serve took
6 fF off it, and by our estimate the straps' fringe to the substrate is still
the larger part.

Faults
------

``tests/faults/layout_c8_unit_on_b9.patch`` changes the third unit of the
bottom MSB row from C8 to C9 in the floorplan, a slip of one character. The
array then has 33 units on B9 and 15 on B8, and LVS refuses it. A bridge drawn
the wrong way round cannot be drawn by this script without rerouting it,
because the script checks that every unit's top plate meets a strap of its
own net and stops otherwise.

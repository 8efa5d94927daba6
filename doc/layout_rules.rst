Layout rule script
==================

Besides the kit's KLayout deck, we measure two of SG13G2's rules with a script
of our own, ``scripts/layout_rules.py``. It reads each drawn GDS named on its
command line, flattens the top cell and counts the violations of the latch-up
rule LU.b and of the wide-line spacing rules. The sign-off run of
``signoff/dac_array.toml`` runs it as the command bench ``layout_rules``, and
the row ``layout_rules`` holds the total to zero.

Rules
-----

A line is wide when it is wider than the width in the table, and the space
applies where a wide line and its neighbour run side by side over more than
the run in the table.

============= ============ ============================= ======== ======
rule          layer        limit                         width    run
============= ============ ============================= ======== ======
LU.b          Activ        N+ area at most 20 um from
                           a substrate tie
M1.e          Metal1       space 0.22 um                 0.3 um   1 um
M1.f          Metal1       space 0.6 um                  10 um    10 um
M2.e to M5.e  Metal2 to 5  space 0.24 um                 0.39 um  1 um
M2.f to M5.f  Metal2 to 5  space 0.6 um                  10 um    10 um
TM2.bR        TopMetal2    space 5 um                    5 um     50 um
============= ============ ============================= ======== ======

The layer numbers are read from the kit at every run, from the layer
properties that ``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt``
names, and the metals are checked against ``sg13g2.map`` in the same folder.
A missing or disagreeing kit file stops the script.

How it measures
---------------

We take the kit's own definitions from its DRC deck. An N+ area outside a well
is Activ that is not under pSD or nSD.block, and not inside NWell or
PWell.block. A substrate tie is Activ under pSD outside the same wells. Each
tie is grown by a disk of 20 um (a polygon of 512 sides whose flats lie at
20 um, so it reaches at most 1 nm further between them), and an N+ area fails
when any part of it lies outside that reach. An N+ area with no tie at all
fails too. A block with no N+ area (the DAC array has no transistors) has nothing to
measure, and the script prints that with a count of 0.

Note that the rule asks for every part of the area. The kit's deck flags an
N+ area only when no part of it is within reach, so an area that starts 15 um
from a tie and ends at 21 um passes the deck and fails our script.

For the spacing rules the metal of each layer is merged, and the wide part is
found by shrinking it by half the width and growing it back, which keeps
exactly the parts wider than the width. Each side of a wide part that lies on
the metal's edge is paired with every metal edge that faces it, parallel and
in the opposite sense. A pair is a violation when the gap is below the space
and the two edges overlap, seen along the side, by more than the run. The gaps
of all violating pairs are merged, and each merged gap counts once, so two
wide lines too close together give one violation. Gaps are measured on a grid
of half the file's database unit, which keeps half of every width on the grid.
TopMetal2 under IND.drawing is left out of TM2.bR, as in the kit.

Only parallel edges are paired, which covers Manhattan and 45 degree layout.
A shape lying inside a gap does not shield the edge behind it, so such a case
can count where the deck would not.

Running it
----------

.. code-block:: sh

   python3 scripts/layout_rules.py build/layout/*.gds

The script prints one line per rule and GDS, with the places of the first few
violations under it, and the total as the figure ``violations = N``. For
example, the kit's ``sg13g2_inv_1`` copied alone into a GDS of its own gives
these lines, among others.

.. code-block:: text

   sg13g2_inv_1.gds (sg13g2_inv_1) LU.b: 0 violations, 1 N+ area outside a well, 1 substrate tie
   sg13g2_inv_1.gds (sg13g2_inv_1) M1.e: 0 violations, 3 Metal1 shapes wider than 0.3 um
   sg13g2_inv_1.gds (sg13g2_inv_1) M2.e: 0 violations, no Metal2
   violations = 0

It exits non-zero, and prints no figure, when no GDS is named, or a GDS is
missing, empty, unreadable, has no top cell or more than one, or its top cell
holds no shapes. With ``--netlist FILE`` every top cell must also be a
subcircuit of that netlist. The bench passes ``$SIGNOFF_NETLIST`` this way, so
the figure belongs to the block that the configuration judges.

The short tests in ``tests/test_layout_rules.py`` draw small GDS files with
gdstk and run each rule just either side of its width, run and space, in four
views (as drawn, shapes in reverse order, mirrored, and turned by 90 degrees).
For LU.b they place N+ areas whose farthest part lies 19, 20, 20.01 and 21 um
from a tie along an axis, and 19.94 and 20.08 um on the diagonal.

On a scratch GDS with the spacing cases of the tests, the kit's deck
(``run_drc.py`` with the tables metal1, metaln, topmetal2 and latchup) found
one violation of each of M1.e to M5.f and TM2.bR, as the script did. For the
N+ areas ending at 20.01 and 21 um it found no LU.b violation, for the reason
above.

Results
-------

=================== ============ ================================================
GDS                 violations   run
=================== ============ ================================================
dac_array.gds       0            ``signoff run signoff/dac_array.toml``, bench
                                 ``layout_rules`` at typ
=================== ============ ================================================

The array has no N+ area, so LU.b has nothing to measure there, and the script
says so. Its Metal3 buses, Metal4 stubs and Metal5 plates are wider than
0.39 um and keep the wide-line spacing everywhere. It has no Metal1, no wide
Metal2 and no TopMetal2.

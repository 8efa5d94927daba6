Capacitance of the DAC array
============================

The split array has two top plates. VTOP carries the MSB bank (C9 to C4 and
CX, 64 Co) and VX the LSB bank (C3 to C0, 15 Co) with CREF (1 Co, to VREFN).
The bridge Cs joins them. The carries of the converter depend on how the
capacitance from VX splits between VTOP and the fixed nets, so after the array
is drawn we measure that split on the extracted netlist at each corner and
redraw Cs until the whole bridge equals C_L/15.

``benches/cap_report.py`` measures the capacitance between the 15 ports of
``dac_array`` (VTOP VX B9..B0 BX VREFN VSS) in ngspice. We simulate rather than
add up the netlist's lines, because cap_cmim's value comes from the corner's
cap model (1.5 fF/um2 at typ, 10 % more at wcs and 10 % less at bcs, with a
perimeter term that does not move), and the kit's cparasitic scales with the
corner as well.

Method
------

The deck includes the corner's header and the netlist, places one copy of the
array for each port, and ties every port of every copy to its own 0 V source.
In copy j, port j alone carries AC 1 V. One AC point at 1 MHz then gives the
coupling between ports i and j as the imaginary part of the current in port
i's source over 2 pi f, and the total capacitance of port j from its own
source. The two readings of each pair (copy i and copy j) must agree within
0.1 %, and the script takes their mean.

The bridge is measured alone. The script finds the cap_cmim instance (or
instances) between VX and VTOP, copies its line out of the array with the
same parameters, and drives it on its own. Every other coupling from VX to
VTOP, such as the fringe of Cs to the VTOP wire or a path through a floating
piece of metal, is C_TX.

A floating piece of metal couples its neighbours in series, which is what the
converter's benches see as well. The extracted netlist already gives such a
piece 1e15 ohm to node 0, and ties a substrate with no tap to node 0, so its
capacitance appears in c_top_rest_ff and c_x_rest_ff. The deck adds 1e18 ohm
from every node to ground (``rshunt``) for netlists written otherwise. The
script names the nets inside the array that are not ports on its first lines
of output, because a substrate net left floating would read as C_TX.

Figures
-------

All figures are in fF.

==================== =================================================================================
figure               meaning
==================== =================================================================================
cj_b9_ff to cj_bx_ff each MSB bottom-plate net to VTOP
cj_b3_ff to cj_b0_ff each LSB bottom-plate net to VX
cj_vrefn_ff          VREFN to VX, which is CREF
cj_msb_ff            Cj of the MSB bank, the sum of the seven MSB figures above
cj_lsb_ff            Cj of the LSB bank, the four LSB figures and CREF
cs_ff                the bridge device alone
c_tx_ff              every other coupling from VX to VTOP, C(VX, VTOP) less cs_ff
cp_msb_ff            the rest of VTOP's total: VSS, VREFN, B3..B0 and anything outside the ports
cp_lsb_ff            the rest of VX's total: VSS, the MSB bottom plates and anything outside the ports
c_l_ff               VX to every net but VTOP, cj_lsb_ff + cp_lsb_ff
cs_target_ff         the bridge device that the array needs, c_l_ff/15 - c_tx_ff
bridge_error_ff      cs_ff + c_tx_ff - c_l_ff/15, zero for an ideal bridge
c_top_lsb_max_ff     the largest single coupling from VTOP to B3..B0
c_top_rest_ff        VTOP to nets outside the ports (such as a global ground)
c_x_rest_ff          VX to nets outside the ports
==================== =================================================================================

Cp,MSB and Cp,LSB are taken from each top plate's own total, so a capacitance
to a net that is not a port (for example node 0 in the netlist) is counted in
them. The two rest figures show how much of that there is.

A positive bridge_error_ff means that the bridge is too large. Cs is drawn on
the 5 nm grid, and one step of its side moves cs_ff by about 0.11 fF.

The full matrix, with each port's total on the diagonal, is written to
``cap_matrix.txt`` next to the deck (``cap_report.sp``) and its log.

Use
---

The bench runs once a corner in ``signoff/dac_array.toml``:

.. code-block:: toml

   [[bench]]
   name = "caps"
   command = "python3 benches/cap_report.py"
   cell = "dac_array"

signoff passes the corner's header and the extracted netlist in
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and the run folder in
``$SIGNOFF_DIR``. By hand, the same are given as options::

   python3 benches/cap_report.py --header HEADER --netlist build/extracted/dac_array.spice --out /tmp/caps/typ

A header can be taken from any run folder of ``signoff sim``, where the
command bench finds it as ``header.spice``.

The script exits with status 2, and prints why, when the header or netlist is
missing, empty or not text, when the netlist has no ``dac_array`` or lacks one
of its ports, when the array has no cap_cmim between VX and VTOP, when ngspice
reports an error or any warning (it drops a line that it can't read with only
a warning), and when ngspice did not print one of the currents.
``tests/test_cap_report.py`` checks these cases and the figures of a small
array of plain capacitors (``tests/cases/cap_known.spice``, with
``tests/cases/cap_header.spice`` standing in for the kit's cap_cmim).

Results
-------

Schematic
~~~~~~~~~

These figures come from ``ip/dac_array.spice`` (the schematic with its
estimated wire loads), run as ``signoff sim CONFIG caps --corner CORNER`` on a
scratch configuration of kind analog that lists the schematic of dac_array
alone with the bench entry below, at the project's typ, slow_cold and fast_hot
corners. The configuration was not committed. They show the method against numbers that can be checked by
hand. A 7.0 um unit reads 74.62 fF at typ (73.50 fF of area and 1.12 fF of
perimeter).

=================== ========= ========= =========
figure              typ       slow_cold fast_hot
=================== ========= ========= =========
cj_msb_ff           4775.68   5244.86   4306.88
cj_lsb_ff           1193.92   1311.22   1076.72
cs_ff               79.566    87.387    71.752
c_tx_ff             0.200     0.220     0.180
cp_msb_ff           25.000    27.500    22.500
cp_lsb_ff           5.000     5.500     4.500
c_l_ff              1198.92   1316.72   1081.22
cs_target_ff        79.728    87.561    71.901
bridge_error_ff     -0.162    -0.174    -0.150
c_top_lsb_max_ff    0.000     0.000     0.000
=================== ========= ========= =========

The schematic's Cs of 7.230 um is 0.16 fF short of its target at typ, about
1.5 grid steps. Against 16/15 Co (79.595 fF), the estimated 5 fF from VX to VSS
raises the target by 0.33 fF and the estimated 0.2 fF from VX to VTOP lowers it
by 0.2 fF.

Extracted array
~~~~~~~~~~~~~~~

The figures below come from the extracted array (Magic, capacitance only) with
Cs at 7.345 um, in the runs ``signoff sim signoff/dac_array.toml caps
--corner C``. The sign-off run judges bridge_error_ff at typ in the row
``bridge_trim``.

=================== ========== ========== ==========
figure (fF)         typ        slow_cold  fast_hot
=================== ========== ========== ==========
cj_msb_ff           4823.4     5292.6     4354.6
cj_lsb_ff           1205.8     1323.1     1088.6
cs_ff               82.099     90.170     74.034
c_tx_ff             0.730      0.730      0.730
cp_msb_ff           93.76      93.76      93.76
cp_lsb_ff           36.06      36.06      36.06
c_l_ff              1241.9     1359.2     1124.7
cs_target_ff        82.061     89.881     74.248
bridge_error_ff     0.037      0.289      -0.214
c_top_lsb_max_ff    0.000      0.000      0.000
=================== ========== ========== ==========

The wiring parasitics do not follow the cap corner, because Magic's extraction
is one netlist, so C_TX, Cp,MSB and Cp,LSB are the same at every corner while
the MIM capacitances move by 10 %. Cs is trimmed at typ, where the bridge is
within a third of a 5 nm step (about 0.11 fF a step), and the error grows to
0.29 fF at slow_cold and -0.21 fF at fast_hot. The array's carry DNL, which
is what the error costs, stays within 0.046 LSB at every corner
(``doc/layout.rst``). Cp,LSB is large because the bottom-plate channels run
under grounded Metal5 shields, and the couplings from VTOP to B3..B0 are below
what the report prints (0.1 aF).

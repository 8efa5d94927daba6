Converter model
===============

The model in ``model/`` predicts Plasar's linearity and SNDR over capacitor
mismatch from the drawn array's extraction and from the comparator's and the
front end's figures at the same corner. It runs as the ``model`` bench at
slow_hot, which is the condition of the dnl_yield and sndr rows.

Charge balance
--------------

During sampling VTOP and VX sit at VCM, B9..B4 and BX at VIN, and B3..B0 at
VREFN. During conversion the two top plates float, so their charge is kept.
With F = (VTOP, VX) and D the driven nets (B9..B0, BX, VREFN, VSS),

.. code-block:: text

   K_FF V_F - C_FD V_D = constant,   so   dV_F = K_FF^-1 C_FD dV_D

where C_FD holds the couplings between the top plates and the driven nets
and K_FF is the top plates' block of the network's Laplacian (each plate's
total capacitance on the diagonal, less their coupling off it). The VTOP row
of K_FF^-1 C_FD gives a gain G_j for every driven net, and

.. code-block:: text

   VTOP - VCM = G_in (D(b) - VIN),   D(b) = VREF * sum_j G_j b_j / G_in

with G_in the sum of the gains of the sampled nets. D(b) is the DAC level of
the bit pattern b. It is VMSB + VLSB of the plan written as one network, and
it holds every coupling that the extraction holds: Cs with C_TX, Cp,MSB and
Cp,LSB, and the couplings from VTOP to the LSB bits. Cp,MSB divides out of
D(b), so it scales the signal at the comparator and nothing else.

The couplings come from the capacitance report's AC deck
(``benches/cap_report.py``), run on the corner's extracted netlist, so the
MIM's cap corner is in them. The units and their areas are read from the same
netlist.

Instances
---------

Each instance scales every unit of every bank, and Cs, by its own draw of the
kit's cap_cmim mismatch. The kit's ngspice capacitor library with mismatch
(subcircuit cap_cmim) scales each device by 1 + 0.01 N(0, 1) / sqrt(area in
um2), so a 7 um unit has a sigma of 0.143 %. A bank's deviation is the sum of
its own units' draws.

The comparator's input-referred offset is the offset deck's nominal figure
plus a draw with the 0.89 LSB sigma of its 30-seed run at typ. The held input
is VIN plus the sample_offset deck's figure. Both move every transition alike,
so they leave DNL and INL unchanged and move SNDR by a few hundredths of a dB
at most, through the codes that the sine reaches at its peaks.

A decision keeps its trial bit when the held input is at least the trial
code's DAC level less the comparator offset, which is where CMP stays low.
The search runs from bit 9 down as ``rtl/sar_ctrl.sv`` does.

Linearity and SNDR
------------------

Each code is the trial code of exactly one decision (its lowest set bit), so
the noise-free transition from code c - 1 to c is D(c) less the offset. DNL,
INL and missing codes come from these levels alone, with an endpoint fit over
codes 1 to 1023 (review finding L1). A noisy ramp scatters DNL by about
0.2 LSB at slow_hot and would fail the yield row in about one run in five.

SNDR comes from a coherent sine of 4096 samples at -1 dBFS (1999 cycles, about
488 kHz at 1 MS/s). Each sample adds the kT/C noise of VTOP, frozen at RST
falling (kT times the VTOP entry of K_FF^-1), and of CH. Each decision adds
the comp deck's .noise estimate of the comparator, both referred to the input
through G_in. ENOB is quoted from the median SNDR, referred to a full-scale
input.

The bench runs the capacitance report, a one-device AC deck for CH, and the
comp, offset and sample_offset decks through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, then 500 instances with a fixed seed. It takes about
40 s of one core. It writes ``model.json`` with the curves of the median and
the worst instance and the median instance's spectrum for the datasheet, and
exits non-zero when any simulation fails.

Results
-------

From the model bench in the clean-clone CI run of commit f76cb75, on the
extracted array, with the comparator and the front end on the schematic:

==================================== ============
figure                               slow_hot
==================================== ============
dnl_yield_pct (at most 0.6 LSB)      100
worst DNL of 500 instances           0.589 LSB
worst INL of 500 instances           0.334 LSB
systematic DNL, no mismatch          0.046 LSB
median SNDR at -1 dBFS               59.23 dB
lowest SNDR of 500 instances         58.63 dB
ENOB of the median instance          9.71 bits
comparator noise (comp deck)         0.182 LSB
comparator offset (offset deck)      0.159 LSB
sample offset (sample_offset deck)   -0.118 LSB
kT/C on VTOP, on CH                  0.037, 0.054 LSB
==================================== ============

Shares of the error variance in the median instance:

=========================== =======
error                       share
=========================== =======
quantization                66.7 %
comparator noise            26.6 %
linearity (mismatch, parasitics) 3.3 %
kT/C on CH                  2.3 %
kT/C on VTOP                1.1 %
=========================== =======

The plan's budget gave the comparator 0.15 LSB and a median SNDR of 59.4 dB.
The comparator came in at 0.182 LSB, and the smaller mismatch term of the
drawn 7 um units leaves the median at 59.2 dB, above the 57 dB row and the
59 dB stretch row.

Agreement with the transistors
------------------------------

The ``agree`` bench (``model/agree.py``) checks the model against the whole
converter at every corner, on the 511 to 512 transition. That is bit 9's
threshold and the largest carry of the array. The model predicts it as
D(512) less the comparator's offset and the sample offset, from the corner's
own extraction and the nominal offset and sample_offset decks. The sample
offset deck carries the reset pedestal and the input kick, and the offset
deck the comparator's systematic offset, so both parts of the offset traced
in the corners work are in the prediction.

``benches/agree_search.py`` then finds the same transition on transistors:
``plasar_core`` with the extracted array and the logic through d_cosim, a DC
input through the 1 kohm source, and two conversions after reset with the
second one judged. For code 512 the decision is read from B9's bottom plate
15 ns after the rising edge of cycle 4 of the second conversion, and the run
stops there (review finding L3). The search brackets 0.5 LSB either side of
the model's value and runs three points a round, evenly spaced, until the
bracket is at most 0.03 LSB wide. That takes 10 points in four rounds. A
bracket whose ends read on the same side, or decisions that do not rise with
the input, fail the bench.

From the agree bench in the clean-clone CI run of commit f76cb75, on the
extracted array, with the other blocks on the schematic. The CPU column counts
the search points alone:

=========== ============ ============ ========== ============ =========== ========
corner      comparator   sample       model      transistors  difference  CPU
            offset (LSB) offset (LSB) (LSB)      (LSB)        (LSB)       (s)
=========== ============ ============ ========== ============ =========== ========
typ         0.167        -0.108       511.940    512.034      +0.094      272
slow_hot    0.159        -0.118       511.958    511.968      +0.010      245
slow_cold   0.176        -0.091       511.915    511.863      -0.052      287
fast_hot    -0.016       -0.182       512.197    512.354      +0.156      267
fast_cold   0.065        -0.128       512.062    512.239      +0.177      293
=========== ============ ============ ========== ============ =========== ========

The row allows 0.3 LSB. The transistors read slightly above the model at
most corners, by up to 0.177 LSB at the fast ones.

An offset that grows during the conversion would show only at the late
decisions, so the 64 to 65 transition, which is decided at the last bit, was
traced once at fast_hot (``make agree-trace``, outside CI). The model put it
at 65.197 LSB and the transistors at 65.374 LSB, a shift of 0.177 LSB against
0.156 LSB at 511 to 512 in the same run. The shift is therefore set before
bit 9 is decided, at the sample or in the first decision, and it does not
grow by more than 0.02 LSB over the ten decisions. That search took 462 s of
CPU, because each point converts twice in full.

Planted fault
-------------

``tests/faults/preamp_tail_finger_width.patch`` draws the preamp's tail
mirror with the width of one finger in place of the whole device. The tail
then carries about 2.5 uA, the comparator noise at the input rises to
0.594 LSB, and the model's median SNDR falls to 54.2 dB, which fails the sndr
row (run in a copy of the project with ``signoff sim`` at slow_hot).

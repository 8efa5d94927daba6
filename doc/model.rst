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

The held input is VIN plus the sample_offset deck's figure. The comparator's
input-referred offset is its nominal figure plus a draw with the sigma of a
short mismatch run of the offset deck at the bench's own corner (seeds 1 to
12, below). The nominal figure is taken where the comparator works: the
memory deck's thresholds after a small trial (``offset_high_lsb`` and
``offset_low_lsb``) hold the sampled input's offset and the comparator's
together on the converter's own front end, so the comparator's part is their
mean less the sample offset (``model/spice.py``, ``comparator_offset``). The
offset deck's nominal reading, which the model took before, stood up to
0.11 LSB away from the transistor converter at the slow corners
(``doc/notes.rst``, the model's nominal offset and the carry rows). Both
offsets move every transition alike, so they leave DNL and INL unchanged and move SNDR by a few hundredths of a dB at most,
through the codes that the sine reaches at its peaks.

A decision keeps its trial bit when the held input is at least the trial
code's DAC level less the comparator offset, which is where CMP stays low.
The search runs from bit 9 down as ``rtl/sar_ctrl.sv`` does.

Memory of the trial before
--------------------------

On transistors the comparator can remember the trial before (review finding
M2). The memory bench (``benches/memory.sp``) makes a trial far above the held
input and one far below, each followed by a decision near zero, and prints
the shift of that decision's threshold in LSB at the converter input
(``shift_high_lsb``, ``shift_low_lsb``) and the signed overdrive of each
trial (``overdrive_high_lsb``, ``overdrive_low_lsb``). A shift is positive
when the converter needs a higher input to keep the trial bit.

The model carries it as an offset on every decision but the first. With r the
residue of the trial before (the held input less that trial's DAC level),
the decision keeps its trial bit when

.. code-block:: text

   VIN + Vs  >=  D(trial) - Voff + s(r)

   s(r) = s_high * min(1, |r| / |o_high|)    for r < 0 (trial above the input)
   s(r) = s_low  * min(1, |r| / |o_low|)     for r > 0 (trial below the input)

where Vs is the sample offset, Voff the comparator offset, and s and o the
bench's shifts and overdrives. The shift grows with the
residue up to the bench's overdrive and stays there beyond it, because the
preamp's outputs are clamped by then. The bit-9 decision follows the reset
and has no memory, so the mid-scale carry never sees it. A figure that is
missing or no number, overdrives that are zero or of one sign, or a shift of
half its overdrive or more stop the bench.

As an example, take s_high = -2 LSB at o_high = -220 LSB. The 255 to 256
transition is set by bit 8 after the bit-9 trial at 512, about 256 LSB above
the input, so it moves the full 2 LSB down, below the 254 to 255 transition.
The converter then skips codes 254 and 255, and the instance fails the yield
because code 255 has a negative width. The 127 to 128 transition follows the
bit-8 trial at 256, about 129 LSB above, and moves 2 x 129/220 = 1.17 LSB
down.

Linearity and SNDR
------------------

Each code is the trial code of exactly one decision (its lowest set bit b),
so the noise-free transition from code c - 1 to c is D(c) less the offset,
plus the memory's shift. The decision before is bit b + 1, whose trial p
holds c's bits above b + 1 with bit b + 1 set (512 before 256 and 768, 256
before 384), so its residue is T(c) - D(p). The transition appears on both
sides of its own equation, and a few fixed-point steps solve it, since the
memory's slope is small. DNL, INL and missing codes come from these levels
alone, with an endpoint fit over codes 1 to 1023 (review finding L1). A noisy
ramp scatters DNL by about 0.2 LSB at slow_hot and would fail the yield row in
about one run in five.

SNDR comes from a coherent sine of 4096 samples at -1 dBFS (1999 cycles, about
488 kHz at 1 MS/s). Each sample adds the kT/C noise of VTOP, frozen at RST
falling (kT times the VTOP entry of K_FF^-1), and of CH. Each decision adds
the comp deck's .noise estimate of the comparator, both referred to the input
through G_in. The memory enters each decision of the sine from the residue
that the instance actually had at the decision before. ENOB is quoted from
the median SNDR, referred to a full-scale input.

The bench runs the capacitance report, a one-device AC deck for CH, and the
comp, sample_offset and memory decks through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, then 500 instances with a fixed seed. It fails while
``benches/memory.sp`` is missing.

For the offset sigma it runs the offset deck once more for each of the fixed
seeds 1 to 12, three at a time, and takes their sample standard deviation. A
run gets the corner's header with each of the kit's corner libraries
(cornerMOSlv, cornerMOShv, cornerRES, cornerCAP, cornerHBT) switched to its
``_mismatch`` section and ``.option seed=K``, which is how signoff writes
sample K. At slow_hot the figures of seeds 1 and 2 in the clean-clone CI run
of commit 1268fdc (0.1244 and 0.1956 LSB) equal those of ``signoff sim
signoff/plasar.toml offset --corner slow_hot --samples 2`` on the same
commit. The offset deck is called like any other, so a shorter search or
dac_reset in the deck need no change here. Twelve seeds
give the sigma within about 20 %, which is enough, since the offset moves
every transition alike.

The bench took 199 s of CPU at slow_hot (run directly on the header and
cells of a ``signoff sim`` model run, two offset runs at a time, on a copy
of the clone with a stand-in memory deck that prints no memory), of which the
twelve offset runs took about 150 s. It writes ``model.json`` with the
curves of the median and the worst instance, the median instance's spectrum
for the datasheet and the offset of each seed, and exits non-zero when any
simulation fails.

Results
-------

From the model bench in the clean-clone CI run of commit 1268fdc, on the
extracted array, with the comparator and the front end on the schematic:

==================================== ============
figure                               slow_hot
==================================== ============
dnl_yield_pct (at most 0.6 LSB)      100
worst DNL of 500 instances           0.566 LSB
worst INL of 500 instances           0.318 LSB
systematic DNL, no mismatch          0.030 LSB
median SNDR at -1 dBFS               59.63 dB
lowest SNDR of 500 instances         59.04 dB
ENOB of the median instance          9.78 bits
comparator noise (comp deck)         0.153 LSB
comparator offset (small trials)     0.109 LSB
comparator offset sigma (12 seeds)   0.134 LSB
sample offset (sample_offset deck)   -0.140 LSB
memory shifts (memory deck)          0.031 and 0.031 LSB
kT/C on VTOP, on CH                  0.037, 0.037 LSB
==================================== ============

Shares of the error variance in the median instance:

================================ =======
error                            share
================================ =======
quantization                     73.9 %
comparator noise                 20.8 %
linearity (mismatch, parasitics) 2.8 %
kT/C on VTOP                     1.2 %
kT/C on CH                       1.2 %
================================ =======

The clean-clone CI run of commit f76cb75 gave a median SNDR of 59.23 dB with
0.182 LSB of comparator noise and a worst DNL of 0.589 LSB. The two-stage
preamp lowered the noise, and CH at 5.0 pF lowered kT/C on CH from 0.054 to
0.037 LSB.

The plan's budget gave the comparator 0.15 LSB and a median SNDR of 59.4 dB.
At slow_hot the comparator comes in at 0.153 LSB, a little above its budget,
and the median at 59.6 dB, above the plan's figure, the 57 dB row and the
59 dB stretch row. The preamp's input pair is kept small, because its gate
area slows the settling of VTOP (``doc/comparator.rst``).

Agreement with the transistors
------------------------------

The ``agree`` bench (``model/agree.py``) checks the model against the whole
converter at every corner, on the 511 to 512 transition. That is bit 9's
threshold and the largest carry of the array. The model predicts it as
D(512) less the comparator's offset and the sample offset, from the corner's
own extraction and the nominal sample_offset and memory decks. The sample
offset deck carries the reset pedestal and the input kick, and the memory
deck's small trials the comparator's offset with them, as above. The agree
bench at 512 runs the memory deck for that alone (about 230 s of CPU at a
corner).

Bit 9 is decided right after the reset, so the 511 to 512 carry cannot show
the comparator's memory. Two more benches run the same command on the carries
of bits 8 and 7, where it shows first:

============ ========================== ============ =================== ===========
bench        transition                 row          corners             limit
============ ========================== ============ =================== ===========
agree        511 to 512                 model_agree  every corner        0.3 LSB
agree_256    255 to 256, after a trial  carry_256    slow_hot, slow_cold 0.15 LSB
             about 256 LSB above
agree_384    383 to 384, after a trial  carry_384    slow_hot, slow_cold 0.15 LSB
             about 128 LSB below
============ ========================== ============ =================== ===========

The bit-8 carries already carry 0.127 LSB of mismatch sigma (review finding
N2), so the carry rows allow half of model_agree's limit. For these two the
prediction also holds the memory deck's figures at the corner.

``benches/agree_search.py`` then finds the same transition on transistors:
``plasar_core`` with the extracted array and the logic through d_cosim, a DC
input through the 1 kohm source, and two conversions after reset with the
second one judged. The judged conversion stops once the decision that sets
the transition is made (review finding L3). That is the code's lowest set
bit b, which is kept or cleared at the rising edge of cycle 13 - b. Bits 9
down to b are read from their bottom plates 15 ns after that edge, and the
point reads at or above the code when they give code >> b or more, so a
higher bit that went the other way is still read correctly.

==== ============== =========================
code deciding bit   end of a point (ns)
==== ============== =========================
512  9              1592.5
256  8              1655.0
384  7              1717.5
64   6              1780.0
odd  0              2222.5, DOUT after EOC
==== ============== =========================

An odd code is set by the last decision, so its point runs the whole second
conversion and reads DOUT. The search brackets 0.5 LSB either side of the
model's value and runs three points a round, evenly spaced, until the bracket
is at most 0.03 LSB wide. That takes 10 points in four rounds. When both
ends of the bracket read on one side, the bracket steps one width toward the
transition, one point a step, at most four times, so a transition up to
4.5 LSB from the model's still gets a figure. A falling bracket, or
decisions that do not rise with the input, fail the bench.

From the agree benches in the clean-clone CI run of commit 1268fdc, on the
extracted array, with the other blocks on the schematic. The comparator
offset is the model's nominal one (small trials less the sample offset), and
the CPU column counts the search points alone:

=========== ========== ============ ============ ========== ============ =========== ========
corner      transition comparator   sample       model      transistors  difference  CPU
                       offset (LSB) offset (LSB) (LSB)      (LSB)        (LSB)       (s)
=========== ========== ============ ============ ========== ============ =========== ========
typ         512        0.020        -0.098       512.077    512.067      -0.010      314
slow_hot    512        0.109        -0.140       512.031    512.041      +0.010      262
slow_cold   512        0.111        -0.111       511.999    512.010      +0.010      309
fast_hot    512        -0.003       -0.153       512.156    512.166      +0.010      315
fast_cold   512        -0.005       -0.105       512.109    512.119      +0.010      344
slow_hot    256        0.109        -0.140       256.062    256.031      -0.031      280
slow_cold   256        0.111        -0.111       256.000    255.990      -0.010      312
slow_hot    384        0.109        -0.140       384.049    384.018      -0.031      307
slow_cold   384        0.111        -0.111       384.036    384.004      -0.031      334
=========== ========== ============ ============ ========== ============ =========== ========

model_agree allows 0.3 LSB and the carry rows 0.15 LSB. The difference is
the transistors less the model. With the offset deck's nominal reading in
place of the small trials, earlier netlists gave 0.115 LSB at 256 and
0.177 LSB at 384 at slow_cold (``doc/notes.rst``), and the clean-clone CI run
of commit f76cb75 gave up to 0.177 LSB at 512 (fast_cold).

An offset that grows during the conversion would show only at the late
decisions, so the 64 to 65 transition, which is decided at the last bit, was
traced once at fast_hot (``make agree-trace``, outside CI). The model put it
at 65.197 LSB and the transistors at 65.374 LSB, a shift of 0.177 LSB against
0.156 LSB at 511 to 512 in the same run. The shift is therefore set before
bit 9 is decided, at the sample or in the first decision, and it does not
grow by more than 0.02 LSB over the ten decisions. That search took 462 s of
CPU, because each point converts twice in full.

Carry trace
-----------

``make carry-trace`` (outside CI) runs the ``carry_trace`` bench
(``model/carry_trace.py``) with ``signoff sim`` at each of the five corners.
At one corner it reads the extraction, the front end and the memory once,
then searches every carry of bits 9 to 6 as the agree bench does (512; 256,
768; 128, 384, 640, 896; 64, 192, ..., 960), three points at a time. A
search that fails keeps its row with the reason, and the others still run.
Each corner writes ``carry_trace.csv``, and the target then joins them into
``build/carry_trace/carry_trace.csv`` (corner, code, model, transistor,
difference, points, CPU) and prints it. The 767 to 768 search of review case
R3 is one of its rows.

The trace ran in issue 11 on the released netlists: ``signoff sim
signoff/plasar.toml carry_trace --corner C --samples 0`` at the five corners
at once (the commands of ``make carry-trace``, started side by side rather
than one after the other), then ``python3 -m model.carry_trace --collect
build/carry_trace``. Every one of the 75 searches finished in 10 points,
with no failure, in 26,485 s of CPU for the search points alone. Those
netlists have the preamp's input pair at 128/0.5 um and the RST-start
equaliser's capacitor at 19.7 x 19.7 um, and the trace has not been run on
the netlists of commit 1268fdc (``doc/notes.rst``). The difference is the
transistors less the model, in LSB:

=========== ========== ========== ========== ========== ==========
transition  typ        slow_hot   slow_cold  fast_hot   fast_cold
=========== ========== ========== ========== ========== ==========
511 to 512  -0.0104    -0.0104    +0.0104    -0.0104    +0.0104
255 to 256  -0.0104    -0.0312    -0.0104    -0.0312    -0.0104
767 to 768  -0.0104    -0.0938    -0.0729    +0.0312    +0.0104
127 to 128  -0.0104    -0.0312    +0.0104    -0.0521    -0.0104
383 to 384  -0.0104    -0.0521    -0.0521    +0.0104    +0.0104
639 to 640  -0.0104    -0.0104    +0.0104    -0.0104    -0.0104
895 to 896  -0.0104    -0.0521    -0.0521    +0.0521    +0.0104
63 to 64    -0.0104    -0.0104    +0.0104    -0.0729    -0.0104
191 to 192  -0.0104    -0.0521    -0.0312    -0.0104    +0.0104
319 to 320  -0.0104    -0.0104    +0.0104    -0.0312    -0.0104
447 to 448  -0.0104    -0.0521    -0.0312    +0.0104    +0.0104
575 to 576  -0.0104    -0.0104    +0.0104    -0.0104    -0.0104
703 to 704  -0.0104    -0.0521    -0.0312    +0.0104    +0.0104
831 to 832  -0.0104    +0.0104    +0.0104    +0.0104    -0.0104
959 to 960  -0.0104    -0.0521    -0.0312    +0.0729    +0.0104
=========== ========== ========== ========== ========== ==========

The largest difference is -0.094 LSB, at 767 to 768 at slow_hot (review
case R3's transition), and every one is within 0.1 LSB. The steps of 0.0104
LSB come from the search's last bracket (0.03 LSB, three points a round).
The model carries the memory deck's shifts after the large trials (0.0625
LSB after the trial below the input at slow_cold, none elsewhere), which
account for the model's higher figure at slow_cold's 768, 384 and 896. The
slow_hot column leans negative, that is the transistors decide a little
early after a trial, by up to 0.052 LSB at most carries (0.094 LSB at
768), while the memory deck, which resolves 1/32 LSB, reads no shift there.

Before the memory fix the same trace, checked on 256 and 384 at slow_hot
with a stand-in memory deck that printed no memory, gave -2.046 and -0.491
LSB (review finding M2).

Planted fault
-------------

``tests/faults/preamp_tail_finger_width.patch`` draws the first preamp
stage's tail mirror with the width of one finger in place of the whole
device. The tail then carries about 2.3 uA, the comparator noise at the input
rises to 0.517 LSB, and the model's median SNDR falls to 55.0 dB, which fails
the sndr row (the faults check of the clean-clone CI run of commit 1268fdc,
at slow_hot).

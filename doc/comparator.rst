Comparator
==========

The comparator is a two-stage PMOS preamplifier with resistive loads and
output offset storage (``ip/preamp.spice``), followed by a PMOS-input
StrongARM latch with a NOR SR latch and an output buffer
(``ip/latch.spice``). The preamplifier compares VTOP (INP) with the replica
hold node VH (INN). CMP is high when VTOP is above VH. The latch evaluates
while CLKC is high and resets while it is low, and the SR latch holds CMP
through the reset phase. While RST is high the preamp stores its own offset,
and it keeps it until the next RST.

Ports
-----

======== ============================================ ==========================================
cell     ports, in order                              notes
======== ============================================ ==========================================
preamp   INP INN OUTP OUTN IBIAS CLKC RST VDD VSS     OUTP rises with INP; IBIAS is a diode-connected PMOS to VDD, the bench draws 10 uA; CLKC and RST as the logic drives the latch and dac_reset
latch    INP INN CLKC CMP VDD VSS                     INP on the preamp's OUTP; CMP is rail to rail and drives the logic bridge plus about 10 fF
======== ============================================ ==========================================

The preamp gained CLKC and RST in issue 11. The plan's port list in the
architecture names the preamp without them (see the closing note of the
issue).

Preamplifier
------------

First stage. The input pair is two PMOS of W/L = 32/0.25 um (4 fingers of
8 um) in their own n-well tied to the tail. Its offset is stored, so it needs
no area, and the pair is sized for noise at the least gate area. At 9.4 uA a
side the short L keeps it near weak inversion. The gate area matters because
of the MSB trial of an input above mid-scale, which takes VTOP near VSS. XM1
then takes the whole tail and sits in triode, so its channel follows OUT1N,
which settles through the 43 kohm load once the equaliser opens, and VTOP
follows through XM1's gate. Both the coupling and the time constant scale
with the pair's gate area (``doc/notes.rst``).
The tail mirrors IBIAS by 15/8 (18.75 uA) from a diode of 8 fingers of
5/1 um. The loads are rppd resistors of 1 x 163 um (about 43 kohm), so the
outputs OUT1P/OUT1N sit near 0.4 V, low enough for the second stage's tail
at slow_cold. Note that the kit models a single finger much wider than 10 um
with a far higher threshold (0.69 V instead of 0.44 V at slow_cold for
W/L = 100), so every wide device is split into fingers of 5 to 8 um.

Second stage. A PMOS pair of 32/0.5 um (4 fingers) with a 20 uA tail, in its
own n-well, and rppd loads of 1 x 116 um (about 30 kohm), so OUT2P/OUT2N
sit near 0.3 V. The low level leaves room for the first stage's offset times
both gains while it is stored. A pair of 64/0.5 um loaded the first stage
enough to slow its recovery from 8 to 17 ns and gave 0.22 LSB of memory at
slow_hot.

Clamps. Each stage has two NMOS diodes of 1/0.5 um across its outputs. They
are off near balance. The first stage's clamp keeps a full-scale MSB step
from putting the whole tail into one load (0.97 V at slow_cold and 1.32 V
without it, and over 30 ns to recover). The second stage's clamp came from
the review of this comparator (P1 below): without it a run of saturated
decisions of one sign swung the second stage so far that the coupled latch
inputs dipped to -0.12 V at fast_hot, the storage switch leaked, and the
next decisions moved by about 0.2 LSB.

Offset storage. Two cap_cmim of 16 x 16 um (387 fF at typ) couple the
second stage's outputs to the latch inputs OUTP/OUTN. While RST is high
VTOP and VH both sit at VCM, so the two stages show only their own offset,
and two NMOS of 2/0.13 um hold the latch side at VB. When RST falls the caps
keep that offset, and the latch sees the input's change since then times
both gains. The latch's own offset is divided by both gains and the coupling
ratio. VB is a local level, 5 uA (a mirror of 20/1 um) into an rppd of
1 x 310 um with a 20 x 20 um cap_cmim: about 0.4 V, where the latch's PMOS
pair decides 0.42 mV within 13 ns at the slow corners. With the inputs reset
to VCM the stages' swings during tracking were drawn from VCM's 1 kohm and
track fell to -0.30 LSB at slow_cold, and with VB at 0.475 V latch_speed
took 19.7 ns at slow_cold.

Equaliser after each decision. XMQ1 (NMOS 1/0.13 um) shorts the first
stage's outputs from CLKC falling until DN, CLKC inverted and delayed by an
rppd of 1 x 520 um (about 135 kohm) on a 9.8 x 9.8 um cap_cmim (146 fF),
crosses an inverter's threshold: 11.6 to 15.2 ns over the corners. A NOR of
CLKC and the delayed clock drives the switch, so it is always off while CLKC
is high. Each new trial moves the DAC in the first half of the cycle and
drives both stages into their clamps. Shorted, the first stage instead starts
from its balance once the DAC has settled. The second stage is left free,
because its outputs rest at the stored offset times its gain (tens of mV),
and shorting them after every decision put 0.34 LSB of mean offset on the
decisions at slow_cold (attempt 11 in ``doc/notes.rst``).

Equaliser at the start of RST. XMQ2, the same switch, shorts the first
stage's outputs from RST rising for 28 to 43 ns over the corners (RST
through the same rppd on a 14 x 14 um cap_cmim, 296 fF, into a NOR with
RST inverted). The sampling edge before it kicks the first stage into its
clamp, and at the slow corners the stored offset had not settled from there
when RST fell, so the stored value depended on the last trial of the
conversion before by up to 0.13 LSB (P3 below). The pulse must also end
early enough for both stages to settle to their stored offset before RST
falls 125 ns after it rose. With a 19.7 um cap (79 ns at slow_hot) the
second stage was still moving when RST fell, and the first conversion after
reset, which gets no pulse because RD cannot discharge in the precharge
cycle, read about 0.15 LSB apart from the later ones (``doc/notes.rst``).

The first decision of a conversion. The logic raises CLKC in the low half of
cycle 2 as well (``doc/logic.rst``). That decision is never read, and its
falling edge starts the equaliser while the first trial is driven. Without
it the floating MSB plates left VTOP about 30 LSB below VH before cycle 3,
and the bit-9 decision went the wrong way at four corners in the memory
deck.

Latch
-----

The preamp's outputs rest near 0.4 V (VB), where an NMOS pair at slow_cold
(VT near 0.5 V) would barely conduct, so the latch uses a PMOS pair (3/2 um,
6 um2) with a PMOS tail on the inverted clock. During reset the O and X nodes
are pulled to VSS. Regeneration uses PMOS 2/0.5 um and NMOS 2/0.5 um pairs.
Each O node carries a 2.5 x 2.5 um cap_cmim (about 10 fF), which lengthens the
integration window and lowers the latch's share of the noise. OB rises when
the latch INP is above INN and sets the SR latch, so CMP follows the preamp's
INP. The latch's equaliser of the memory fix moved into the preamp, on the
first stage's outputs.

The tail is weak on purpose (1/0.5 um). With a 4/0.13 um tail the turn-on
charge of the latch pair kicked the earlier 50 kohm preamp outputs by a few
mV differentially, and a -0.42 mV decision at fast_hot came out wrong.

A dev deck of the latch alone, inputs driven through 500 ohm, gave an input
offset sigma of 2.30 mV at typ and 3.74 mV at fast_hot (20 seeds), which the
one-stage preamp (gain 8 at fast_hot) could not divide below the budget. With
two stages it is a small share (see Offset).

Noise estimate
--------------

The figure ``noise_lsb`` of ``benches/comp.sp`` is an estimate from .noise and
follows the method of review finding R8. The sampling plates of the DAC (B9 to
B4 and BX) are driven by the noise input source, so the preamp's output noise
divided by the gain from that source is already referred to the converter
input. The referral therefore contains every capacitor in the deck. The deck
prints it as ``cratio`` (the plate voltage over VTOP - VH), 1.06 to 1.08
over the corners. The excess over 65/64 is the pair's gate capacitance on
VTOP and VH following VTOP through that capacitance and the tail. CH at
5.0 pF, near VTOP's capacitance, keeps the second part small.

The deck holds dac_reset with RST low, and the latch side of the storage caps
is biased from VB through 10 Mohm with ``noisy=0``. The floating nodes are
biased through 10 Mohm resistors with ``noisy=0`` too, so the bias adds no
noise. The figure has three parts, added as root-sum-square:

- ``preamp_lsb``: the latch inputs' noise over the gain from the plates, with
  the storage open (RST low).
- ``stored_lsb``: the noise that the storage caps freeze when RST falls. A
  second .noise run with RST high reads the voltage across the caps (a
  behavioural probe), referred through the gain to the second stage's
  outputs, because the latch sees that held error and the signal through the
  same coupling caps.
- ``latch_lsb``: the white input noise density of a second copy of the latch,
  held at the start of evaluation (clock high, X and O nodes forced to VSS,
  inputs at the preamp output level), over a band of 1/(2 T), where T is the
  time from the CLKC edge until an O node reaches 0.2 V in a short transient
  of the loaded comparator, referred through the preamp's gain.

The output noise does not roll off cleanly above 1 GHz, so ``noise_lsb`` takes
the figure at 10 GHz, and ``noise_band_pct`` prints how far it is above the
one at 1 GHz.

The preamp's noise at the latch inputs is referred through the AC gain at
1 MHz. The review of this comparator (P2) estimated that the gain the
decision sees in the integration window is lower, so that the figure reads
15 to 20 % low (about 0.21 LSB rather than 0.18 at fast_hot). That is still
inside the 0.25 LSB row, and the deck is not changed: a transient gain would
have to be taken at each corner's decision time.

Results
-------

Both tables come from the clean-clone CI run of commit 1268fdc: the ``comp``
and ``latch_speed`` decks on the schematic comparator, with dac_reset and the
extracted array in ``comp``.

============ ====== ======== ====== ====== ====== ======== ======== ======== ========== ==========
corner       gain   I preamp tail   tail 2 cratio preamp   stored   latch    noise_lsb  noise_band
             A      uA       mV     mV            LSB      LSB      LSB      (<= 0.25)  %
============ ====== ======== ====== ====== ====== ======== ======== ======== ========== ==========
typ          48.2   54.3     248    289    1.07   0.096    0.072    0.011    0.121      0.31
slow_hot     37.5   53.8     124    115    1.06   0.125    0.087    0.017    0.153      0.39
slow_cold    77.7   52.0     63     105    1.07   0.071    0.054    0.005    0.089      0.18
fast_hot     25.8   55.7     466    515    1.07   0.142    0.101    0.028    0.176      0.98
fast_cold    56.8   55.3     396    479    1.08   0.078    0.061    0.009    0.099      0.31
============ ====== ======== ====== ====== ====== ======== ======== ======== ========== ==========

The gain is from VTOP - VH to the latch inputs at 1 MHz, both stages and the
coupling caps. The current is the preamp's with IBIAS. The tail columns are
each tail transistor's VSD less its saturation voltage with both inputs at
0.45 V; the first stage's is lowest at slow_cold (63 mV), where the small
input pair's VSG is largest, and the second stage's too (105 mV). The
one-stage preamp of commit f76cb75 gave 0.220 LSB at fast_hot with a gain
of 8.1 (its clean-clone CI run).

=========== ============ ============ ========
corner      t_decide +   t_decide -   wrong
            ns (<= 20)   ns
=========== ============ ============ ========
typ         6.65         6.56         0
slow_hot    13.04        12.83        0
slow_cold   12.44        12.08        0
fast_hot    5.51         5.47         0
fast_cold   4.00         3.95         0
=========== ============ ============ ========

The latch_speed deck stores the preamp's offset with both inputs at 0.45 V
until 120 ns, then applies INP - INN = +0.42 mV, then -0.42 mV, with 5.0 pF
on each input in place of VTOP and VH, and the time runs from CLKC at VDD/2
to CMP at VDD/2. 0.42 mV at the preamp input is 0.51 to 0.52 LSB at the
converter's input through cratio (review finding M7).

Offset
------

``benches/offset.sp`` holds the extracted array with dac_reset, the preamp
and the latch. RST is high from 51 to 176 ns, so the preamp stores its
offset with VTOP and VH at VCM, then the sampling plates step by the search
value at 186 ns, and the comparator makes two decisions on the same input,
of which the second is read. An eight-step binary search over plus or minus
4 mV at the converter input resolves 31 uV and gives ``offset_lsb``, which
holds the pedestal left by the replica when RST falls. The deck also prints
that pedestal (``pedestal_lsb``, the VTOP step less the VH step over the gain
from the plates) and ``comparator_offset_lsb``, the search less the pedestal.

The project row ``offset`` judges the sigma of ``offset_lsb`` over seeds 1
to 30 of the kit's mismatch models at typ, slow_cold and fast_hot, against
0.5 LSB, and the design target is 0.38 LSB (review finding N1).

From the clean-clone CI run of commit 1268fdc, seeds 1 to 30 at each
corner, schematic comparator and dac_reset with the extracted array:

=========== ============ ================= ==================== ===============
corner      sigma of     range of          sigma without the    status
            offset_lsb   offset_lsb        pedestal
=========== ============ ================= ==================== ===============
typ         0.158        -0.160 to 0.444   0.154                met (0.5)
slow_cold   0.122        -0.124 to 0.373   0.116                met (0.5)
fast_hot    0.311        -0.373 to 0.658   0.306                met (0.5)
=========== ============ ================= ==================== ===============

fast_hot, the corner of the lowest gain, stays under the 0.38 LSB target
with 0.069 LSB to spare. The attempts that led here are in
``doc/notes.rst``. Before them the deck
gave 0.864 LSB at typ and 1.51 LSB at fast_hot. The latch was then the
larger part at fast_hot (3.74 mV over a preamp gain of 8) and the pair the
larger part at typ.

The model bench runs the same deck with seeds 1 to 12 at its own corner for
the model's offset sigma (review finding M6). The nominal offset of the
model comes from the memory deck, not from this deck (``doc/model.rst``).

Memory
------

A decision must not remember the trial before it (review finding M2).
``benches/memory.sp`` holds four copies of the converter's front end, each
with its own supplies: the extracted array, dac_reset, the bootswitch,
dac_drivers behind kit buffers, and the preamp and latch joined as in
plasar_core. Each copy samples a DC input through the bootswitch with the
cycle map's timing, raises CLKC in cycle 2 as the logic does, drives a first
trial code at cycle 3 and a second at cycle 4, and CMP is read at the end of
cycle 4. A binary search of 8 steps on each input over 4 LSB either side of
the second code finds the threshold of the second decision to 1/32 LSB.

====== ============ ============= ===================================================
copy   first code   second code   first trial
====== ============ ============= ===================================================
hl     512          256           VTOP far above VH, as before the 255 to 256 carry
hs     260          256           4 LSB above
ll     548          772           VTOP far below VH
ls     768          772           4 LSB below
====== ============ ============= ===================================================

The small trials differ from their second code in B2 alone, so they move no
large plate. The two large trials are of unequal size, so that a swapped case
or sign shows in the figures. ``shift_high_lsb`` and ``shift_low_lsb`` are the
threshold after the large trial less the one after the small trial, positive
when the converter needs a higher input to keep the bit, and ``memory_lsb``,
the larger of the two in magnitude, is held to 0.1 LSB at every corner by the
row ``memory``. ``overdrive_high_lsb`` and ``overdrive_low_lsb`` are the first
code less the threshold. Because the threshold is found on the real VH and
the real array, a shift holds the comparator's memory and whatever VTOP - VH
has left to settle, together. ``offset_high_lsb`` and ``offset_low_lsb`` are
the small-trial thresholds less their code, which hold the sampled input's
offset and the comparator's own on the converter's front end; the model
takes its nominal offset from them.

The table comes from the clean-clone CI run of commit 1268fdc, on the
extracted array without mismatch.

=========== ============ ============ =========== ============= ==============
corner      shift_high   shift_low    memory      offset_high   offset_low
            LSB          LSB          LSB (0.1)   LSB           LSB
=========== ============ ============ =========== ============= ==============
typ         0            0            0           0.078         0.078
slow_hot    0.031        0.031        0.031       0.016         0.047
slow_cold   0            0.063        0.063       0.016         -0.016
fast_hot    0            0            0           0.141         0.172
fast_cold   0            0            0           0.109         0.109
=========== ============ ============ =========== ============= ==============

The overdrives were +255.9 to +256.0 LSB and -224.0 to -224.2 LSB. At the resolution
of the search (1/32 LSB) the memory is two steps at most.

Before the memory fix (``doc/notes.rst``) the same deck gave a memory of
0.59 LSB at typ, 2.09 at slow_hot, 2.00 at slow_cold, 0.125 at fast_hot and
0.094 at fast_cold, every shift negative.

Open points
-----------

- The preamp draws about 54 uA with IBIAS at typ, where the plan's budget
  gave it 30 uA. The power row is far from its limit (``doc/datasheet.rst``).
- The noise figure's referral through the AC gain reads 15 to 20 % low by the
  review's estimate (P2 above).
- The memory row misses at the crossing slow_cold_hv (0.125 LSB after the
  large trial below the input, ``doc/crossings.rst``, fourth run), where the second
  stage, which no equaliser shorts, recovers more slowly. It is met at every
  sign-off corner.
- The comparator is not drawn yet; the next issue draws the front end.

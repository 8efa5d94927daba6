Comparator
==========

The comparator is a resistively loaded PMOS preamplifier (``ip/preamp.spice``)
followed by a PMOS-input StrongARM latch with a NOR SR latch and an output
buffer (``ip/latch.spice``). The preamplifier compares VTOP (INP) with the
replica hold node VH (INN). CMP is high when VTOP is above VH. The latch
evaluates while CLKC is high and resets while it is low, and the SR latch
holds CMP through the reset phase.

Ports
-----

======== ============================================ ==========================================
cell     ports, in order                              notes
======== ============================================ ==========================================
preamp   INP INN OUTP OUTN IBIAS VDD VSS              OUTP rises with INP; IBIAS is a diode-connected PMOS to VDD, the bench draws 10 uA
latch    INP INN CLKC CMP VDD VSS                     INP on the preamp's OUTP; CMP is rail to rail and drives the logic bridge plus about 10 fF
======== ============================================ ==========================================

Preamplifier
------------

The input pair is two PMOS of W/L = 128/0.5 um (16 fingers of 8 um) in their
own n-well tied to the tail. The first cut used L = 1 um for 128 um2 of gate
area, but the pair's gate capacitance then loaded VTOP and coupled VH to VTOP
enough to put the noise figure over its row at fast_hot (see the noise
estimate below). At L = 0.5 um the area is 64 um2, and with W/L of 256 the
tail keeps its headroom. Note that the kit models a single finger much wider
than 10 um with a far higher threshold (0.69 V instead of 0.44 V at slow_cold
for W/L = 100), so every wide device is split into fingers of 5 to 8 um.

The tail mirrors IBIAS by 15/8 (18.75 uA) from a diode of 8 fingers of 5/1 um.
The loads are rppd resistors of 1 x 190 um (about 49 kohm), so the outputs sit
near 0.46 V at typical. The gain is A = (gm/ID) x VOUT, so a higher gain would
need a higher output level, which the pair cannot take at fast_hot.

The load per side is about 80 fF without extra capacitors: drain junctions of
the pair, the resistor and the latch gate. An AC run of the preamp alone
(36 MHz bandwidth at slow_hot) gives A x C_L of about 0.75 pF there, with a time
constant near 4 ns. We did not add MIM load, because a
larger time constant would leave a preamp that does not recover within the half
cycle after a large DAC step.

Latch
-----

The preamp output sits at 0.42 to 0.51 V, where an NMOS pair at slow_cold
(VT near 0.5 V) would barely conduct, so the latch uses a PMOS pair (3/2 um,
6 um2) with a PMOS tail on the inverted clock. During reset the O and X nodes
are pulled to VSS. Regeneration uses PMOS 2/0.5 um and NMOS 2/0.5 um pairs.
Each O node carries a 2.5 x 2.5 um cap_cmim (about 10 fF), which lengthens the
integration window and lowers the latch's share of the noise. OB rises when
the latch INP is above INN and sets the SR latch, so CMP follows the preamp's
INP.

The latch also holds the preamp's equaliser. An NMOS switch of 1/0.13 um
(XMEQ) shorts the latch inputs, that is the preamp outputs, from CLKC falling
until CLKB, delayed by an rppd resistor of about 100 kohm and a 145 fF
cap_cmim, crosses an inverter's threshold. A NOR of CLKC and the delayed
clock drives the switch, so it is on for 9.3 ns (fast_cold) to 12.5 ns
(slow_cold) in a dev copy of the latch_speed deck, and always off while CLKC
is high. Each new trial moves the DAC in the first half of the cycle and
drives the preamp into its clamp, from which it recovers with a time
constant of about 5.5 ns. Shorted, it instead
starts from its balance once the DAC has settled and has at least 18 ns to
build the residue up before the latch decides. At the operating point (CLKC
low) the delayed clock is high and the switch is off, so the noise estimate
sees the preamp as before.

The tail is weak on purpose (1/0.5 um). With a 4/0.13 um tail the turn-on charge
of the latch pair kicked the 50 kohm preamp outputs by a few mV differentially,
and a -0.42 mV decision at fast_hot came out wrong. The same kick is common mode
at the 100 to 200 mV level and recovers with the preamp's time constant before
the next decision.

Noise estimate
--------------

The figure ``noise_lsb`` of ``benches/comp.sp`` is an estimate from .noise and
follows the method of review finding R8. The sampling plates of the DAC (B9 to
B4 and BX) are driven by the noise input source, so the preamp's output noise
divided by the gain from that source is already referred to the converter
input. The referral therefore contains every capacitor in the deck. The deck
prints it as ``cratio`` (the plate voltage over VTOP - VH), which is 1.23 to
1.37 rather than 65/64. Most of the excess is the pair's gate
capacitance on VTOP, and the rest is VH following VTOP through the pair's gate
capacitance and the tail. With the 128/1 um pair VH moved by about 19 % of
VTOP with CH = 2.4 pF, and the shorter pair lowers that.

The floating nodes are biased through 10 Mohm resistors with ``noisy=0``, so
the bias adds no noise. The latch resets during .noise, which is the state in
which the preamp output is held before a decision. We checked that rppd makes
noise in .noise (an rppd alone on 75 fF integrates to 0.220 mV against 0.236 mV
for kT/C).

The latch's share is taken from a second copy of the latch, held at the start
of evaluation (clock high, X and O nodes forced to VSS, inputs at the preamp
output level). Its white input noise density is integrated over a band of
1/(2 T), where T is the time from the CLKC edge until an O node reaches 0.2 V
in a short transient of the loaded comparator. That threshold lies below the
NMOS threshold at every corner, so T is short and the estimate is on the high
side. The two parts add as root-sum-square.

The output noise does not roll off cleanly above 1 GHz, so ``noise_lsb`` takes
the figure at 10 GHz, which is 3 to 4 % above the one at 1 GHz.

Results
-------

Both tables come from ``signoff sim`` runs of the ``comp`` and
``latch_speed`` decks on the schematic comparator with the equaliser. Before
it, the same runs gave 0.223 LSB of noise and a decision time of 17.64 ns at
the worst corners (fast_hot and slow_hot), so the switch's small load lowered
the noise a little and the decision takes 0.2 to 0.3 ns longer.

============ ========= ========== ====== ======== ======== ======== ============ ==========
corner       gain A    I preamp   tail   cratio   preamp   latch    noise_lsb    noise_lsb
             (>= 8)    uA (<= 30) mV     (1)      LSB      LSB      1 GHz        10 GHz
                                  (>=80)                                         (<= 0.25)
============ ========= ========== ====== ======== ======== ======== ============ ==========
typ          11.79     29.02      293    1.31     0.134    0.057    0.141        0.146
slow_hot     9.75      28.87      179    1.25     0.165    0.074    0.175        0.181
slow_cold    15.47     28.03      106    1.34     0.102    0.032    0.104        0.107
fast_hot     8.08      29.61      516    1.28     0.191    0.109    0.212        0.220
fast_cold    13.35     29.39      437    1.39     0.115    0.050    0.121        0.126
============ ========= ========== ====== ======== ======== ======== ============ ==========

The tail column is the tail transistor's VSD minus its saturation voltage,
with both inputs at 0.45 V. The figure at 10 GHz is at most 4 % above the one
at 1 GHz at every corner, so the band of the .noise sweep does not set the
result (review finding R8).

=========== ============ ============ ========
corner      t_decide +   t_decide -   wrong
            ns (<= 20)   ns
=========== ============ ============ ========
typ         8.12         7.88         0
slow_hot    17.96        17.59        0
slow_cold   16.68        16.14        0
fast_hot    6.28         6.15         0
fast_cold   4.50         4.37         0
=========== ============ ============ ========

The latch_speed deck applies INP - INN = +0.42 mV, then
-0.42 mV around 0.45 V, and the time runs from CLKC at VDD/2 to CMP at VDD/2.

Offset
------

``benches/offset.sp`` steps the sampling plates after the operating point, lets
the comparator make two decisions on the same input and reads the second one.
A 13-step binary search over plus or minus 4 mV at the converter input gives
``offset_lsb``. Like the noise bench it includes the VH coupling. It has no
row, and it was run with ``signoff sim`` at typ with the kit's mismatch models
and seeds 1 to 30. With the present pair the sigma is 0.89 LSB against a
budget of 0.5 LSB (0.70 LSB in an earlier run with the schematic array, whose
different device count gives each seed other draws). Without mismatch the
bench reads +0.17 LSB.

With the latch's mismatch switched off (in a dev copy of the netlist), seeds 1
to 30 gave 0.70 LSB, and with the preamp's switched off 0.37 LSB. The preamp
pair is therefore the larger part, because its 0.39 mV reaches the converter
input multiplied by cratio. The seven attempts on this budget are recorded in
``doc/notes.rst``.

Memory
------

A decision must not remember the trial before it (review finding M2).
``benches/memory.sp`` holds four copies of the converter's front end, each
with its own supplies: the extracted array, dac_reset, the bootswitch,
dac_drivers behind kit buffers, and the preamp and latch joined as in
plasar_core. Each copy samples a DC input through the bootswitch with the
cycle map's timing, drives a first trial code at cycle 3 and a second at
cycle 4, and CMP is read at the end of cycle 4. A binary search of 8 steps on
each input over 4 LSB either side of the second code finds the threshold of
the second decision to 1/32 LSB.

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
offset and the comparator's own.

The table comes from ``signoff sim`` runs of the deck on the extracted array
without mismatch, after the driver change and the equaliser described in
``doc/notes.rst``.

=========== ============ ============ =========== ============= ==============
corner      shift_high   shift_low    memory      offset_high   offset_low
            LSB          LSB          LSB (0.1)   LSB           LSB
=========== ============ ============ =========== ============= ==============
typ         0            0            0           0.078         0.109
slow_hot    0.031        -0.031       0.031       -0.047        0.047
slow_cold   0.031        0.031        0.031       -0.109        -0.047
fast_hot    0            0.031        0.031       0.391         0.422
fast_cold   0            0            0           0.266         0.297
=========== ============ ============ =========== ============= ==============

The overdrives were +255.6 to +256.1 LSB and -224.0 to -224.5 LSB. At the
resolution of the search the memory is one step at most. Before the change the
same deck gave a memory of 0.59 LSB at typ, 2.09 at slow_hot, 2.00 at
slow_cold, 0.125 at fast_hot and 0.094 at fast_cold, every shift negative
(``signoff sim`` on the previous commit).

Open points
-----------

- The offset sigma (0.89 LSB) is above its 0.5 LSB budget, mostly because
  of the preamp pair through cratio. Neutralization met the budget but broke
  the settle row (``doc/notes.rst``). A larger CH (near the 5.3 pF of VTOP) would lower cratio
  and help both offset and noise. CH belongs to dac_reset.
- The noise and offset decks use a cap_cmim for CH, as dac_reset does.
- The bit-9 decision follows the sampling phase, not a CLKC falling edge, so
  the equaliser does not act before it. In the memory deck's traces the
  floating MSB plates left VTOP about 30 LSB below VH just before cycle 3, with
  the preamp output 0.22 V off, and no row measures what the bit-9 decision
  keeps of that.

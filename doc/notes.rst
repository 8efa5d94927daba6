Design notes
============

This page keeps the design failures that we met while building the first cut,
with their cause and fix, and the recorded attempts on budgets that are not met
yet. Every figure is from a schematic simulation. The run is named beside it
(a deck and a corner, run with ``signoff sim`` unless stated otherwise).

Tracking a full-scale step
--------------------------

Review case S1 asked for a 0.84 V input step at slow_cold with VCM through its
1 kohm. The budget is 0.25 LSB at the sampled top plate.

============ ============================================================= ==================== =========
attempt      what was tried                                                ``track`` slow_cold  status
============ ============================================================= ==================== =========
1            NMOS reset switches with their gates on RST, VTOP switch      -141.5 LSB rising,   missed
             7.5 um                                                        0.28 LSB falling
2            transmission gates (NMOS on RST, PMOS on its inverse)         -5.3 LSB rising      missed
3            NMOS switches with a bootstrapped gate at VCM + VDD while     -0.07 LSB rising,    met
             RST is high, VTOP switch 4 um                                 0.04 LSB falling
============ ============================================================= ==================== =========

The cause was not the loop resistance itself. The legs move the plates within a
few nanoseconds and throw VTOP up to about VCM + 0.8 V. With its gate at VDD
the VTOP switch then has only 0.63 V of drive against a source at VCM, and at
slow_cold it saturates at a few tens of microamps, so the charge takes several
cycles to return. The PMOS half of a transmission gate helps only while VTOP is
high, and it adds leakage at fast_hot. The booster gives the same gate drive at
every VCM and leaves the off state as it was (gate at VSS), so the switch could
also be made narrower, which lowers its leakage. The cost is a port: dac_reset
now takes VDD.

Comparator noise at fast_hot
----------------------------

With the preamp pair at 128/1 um, ``comp`` gave 0.275 LSB at fast_hot against
the 0.25 LSB of comp_noise. The pair's gate capacitance loads VTOP and couples
VH to VTOP, which raises the referral from the plates to the preamp input
(cratio) to about 1.37. Halving L to 0.5 um (the same 16 fingers of 8 um)
lowered that load and gave 0.221 LSB at fast_hot, with the figure at 1 GHz and
at 10 GHz within 4 %.

Comparator offset
-----------------

The plan gives the comparator 0.5 LSB of offset sigma. The ``offset`` deck was
run with ``signoff sim`` at typ and seeds 1 to 30.

============ ============================================================= ============== =========
attempt      what was tried                                                sigma (LSB)    status
============ ============================================================= ============== =========
1            latch pair 3/2 um, regenerating devices at L = 0.13 um        0.78           missed
2            regenerating devices at L = 0.5 um                            0.67           missed
3            preamp pair at L = 0.5 um (for noise, see above)              0.70           missed
============ ============================================================= ============== =========

With the latch's mismatch switched off the preamp alone gave 0.27 LSB (seeds 1
to 10), so the latch is what misses. Its share over the preamp's gain of about
11 is set by the latch pair and the regenerating devices. A larger preamp gain
would help most, but the output level cannot rise at fast_hot. No locked row
judges the offset alone. conv_corners and conv_step take three mismatch samples
a corner and stay within 1 LSB in the sign-off run, so the miss stays on the
pending list (``offset``) rather than failing a row.

The offset deck was run again on the present schematic with the extracted
array, seeds 1 to 30 at typ, and gave 0.89 LSB rather than 0.70. The extracted
array has other devices than the schematic one, so each seed draws other
values, and the two figures are two samples of the same spread. The same
seeds with the latch's mismatch switched off (mm_ok=0 on every latch device
in a dev copy of the netlist) gave 0.70 LSB, and with the preamp's switched
off 0.37 LSB. The earlier 0.27 LSB came from seeds 1 to 10 alone. So the
preamp pair is the larger part. Its 0.39 mV reaches the converter input
multiplied by cratio (1.31 at typ), and most of the excess in cratio is the
pair's own gate-drain overlap, which the preamp's gain multiplies into VTOP
and VH. A wider pair alone gains little (cratio 1.86 at 384 um).
Neutralization caps from each input to the output that moves with it remove
that charge and bring cratio near 1. Attempts 4 to 7 ran in a scratch copy,
each at every corner with the comp and latch_speed decks and, where noted,
settle at slow_cold.

============ ============================================================= ============== =========
attempt      what was tried                                                sigma (LSB)    status
============ ============================================================= ============== =========
4            preamp pair 256/0.5 um, 96 fF neutralization, NMOS pair 4/0.5 0.58           missed
5            as 4, preamp pair at L = 0.75 um, NMOS pair 4/1 um            not run        missed
6            as 4, 150 fF neutralization, latch pair 6/2 um                0.46           settle missed
7            as 6, 135 fF from INP to each output                          not run        missed
============ ============================================================= ============== =========

Attempt 4 took 21.0 ns to decide at slow_hot and settle at slow_cold took
46.1 ns. Attempt 5 took 27.1 ns to decide at slow_hot and made one wrong
decision, so its offset was not run. Attempt 6 meets the offset budget,
comp_noise (0.127 LSB at fast_hot) and latch_decide (16.6 ns at slow_hot), but
settle at slow_cold rose from 12.4 to 51.1 ns against its 30 ns row, because
the caps load the preamp outputs and slow their recovery after the MSB step.
Wider output clamps (4 and 8 um) did not bring it back. The caps also carry
the latch's common-mode kick to VTOP and VH. VH has less than half the
capacitance of VTOP, so the offset without mismatch moved to -1.0 LSB at typ
and -2.3 LSB at fast_hot. Attempt 7 evened the kick (within 0.13 LSB at every
corner), but the slower preamp then missed the +0.42 mV decision of
latch_speed at typ and slow_cold. We keep the present comparator. A larger
CH, near the capacitance of VTOP, would lower cratio and even the kick without
loading the preamp, but it moves the replica's width, the pedestal and the
sampled input's offset with it, and it was not tried.

Reset state and the gate booster
--------------------------------

The booster's capacitor is charged only while RST is low. We first made RST low
in reset, so that the first conversion would sample with a boosted gate. The
top plates then floated at the operating point, and at fast_cold two of three
mismatch samples of ``conv`` stopped in the transient operating point.

RST is high in reset again, as the plan has it, and the first conversion after
reset then sampled with the unboosted gate. We expected that to cost nothing,
because the bench holds the first input through reset. It did at four
corners, but at slow_cold the plates charge from VREFN to the input when SMP
first rises, the unboosted VTOP switch saturates as in the tracking case above,
and the first code was 32, 47 and 44 codes off in the three mismatch samples
(first full sign-off run, project row ``conv_first``). The fix is in the logic:
the first rising edge after RST_N is released starts a precharge cycle (cycle
15 of the map, RST low, drivers at VREFN then off), so the booster is charged
before cycle 0. The first EOC comes one cycle later than before. With it,
``conv`` at slow_cold gave first_diff = 0 in all three samples.

The short block benches (reset, leak, track) hold RST low for their first
50 ns for the same reason.

A conversion run that stopped
-----------------------------

In the second full sign-off run one of the fifteen mismatch runs of ``conv``
(slow_hot, sample 2) stopped with "timestep too small" at 7.74 us, in a
decision of the eighth conversion. The same deck run again stopped at the same
instant. A 2 ns limit on the time step, looser tolerances or rshunt = 1 Tohm
each let it finish with the same codes and a residue within 3 uV of each
other. The deck now takes the step limit, which only makes the integration
finer. The third full run then finished every conv run.

The vector of d_cosim
---------------------

vlnggen's shim tests each output bit with a 32-bit shift, so a wrapper output
of more than 32 bits loses its upper bits. NG3..NG0 always equal PG3..PG0,
because the LSB drivers are never floated, so the wrapper leaves them out and
``ip/sar_io.spice`` drives them from the PG bridges.

VTOP below VSS at the first trial
---------------------------------

When the drivers come on at cycle 3, VTOP dipped to -0.134 V for about 2 ns
before it settled to its first-trial value (``conv`` at typ, vtop_held_min,
input 958.5 LSB). That put the off VTOP switch at VGS = +0.134 V. A trace of
the cycle-3 edge (a copy of the conv deck at typ, one conversion of 958.5 LSB,
saving the plates and the driver gates) showed the cause. Every MSB plate sat
at the sampled input, 0.785 V. At the edge B8..B4 and BX fell to VREFN within
about 1 ns through their NMOS, while B9 had to rise through a 3.6 um PMOS
with only 0.9 V of VSG. The falling plates pulled VTOP down, and VTOP pulled
B9 down with it to 0.33 V before its PMOS took over, so the top plate went
below VSS.

The B9 PMOS now has three times the usual ratio to its NMOS (10.8 um in two
fingers). In the same trace the lowest VTOP was then:

=============== =================
B9 PMOS         lowest VTOP (V)
=============== =================
3.6 um          -0.134
7.2 um          -0.010
10.8 um         0.088 (final 0.104)
14.4 um         0.088
=============== =================

The later trials do not need this, because a bit that falls there falls from
VREFP while VTOP sits above VCM, and VTOP stays above about 0.03 V. With the
change, ``conv`` at typ gives vtop_held_min = 0.039 V, and ``settle`` at
slow_cold fell from 17.35 ns to 9.45 ns.

Preamp overload after the MSB step
----------------------------------

The crossings run (``doc/crossings.rst``) missed settle at ss, 1.32 V and
-40 C with 32.2 ns, and ``settle`` at typ gave 33.9 ns and at fast_hot
47.4 ns, although the row (slow_cold alone) was met. VTOP itself had settled
within 10 ns, and a drift of a few mV with a time constant of about 20 ns
followed, with VH drifting about ten times as much. Decoupling the bias mirror
changed nothing, and ideal 50 kohm loads in place of the rppd resistors gave
5.6 ns. The MSB step puts the whole tail into one load, whose output rose to
0.97 V, and the input device on that side then sat in triode with its drain
junction near forward bias. The preamp now has a clamp of two diode-connected
NMOS (1/0.5 um) between its outputs, which is off near balance. settle gives
14.85 ns at typ and 12.4 ns at slow_cold (extracted array), comp at fast_hot
0.2198 LSB (0.2210 before) and latch_speed at slow_hot 17.6 ns, unchanged.

Operating points of the block testbenches
-----------------------------------------

The settle, track, reset and leak decks start with RST low, as the
converter's precharge cycle does, so the gate booster charges first. The top
plates and VH then float at the operating point, and ngspice found it only
through its transient fallback (gmin and source stepping both failed). Each
deck now sets them to VCM with ``.ic``, and every one of them converges by
dynamic gmin stepping at typ.

The track testbench on the drivers
----------------------------------

The track deck used ideal switches in place of dac_drivers to hold the
previous code and to drive a readout level equal to the input. It now drives
the plates through dac_drivers and kit buffers, as the converter does. The
drivers can only give VREFP or VREFN, so the readout is an MSB code near the
input (60/64 of VREF for 0.84 V, 4/64 for 0.06 V), and each case is compared
with a copy that tracked the same input for 320 ns and was read with the same
code. The 128 LSB case now starts from the previous conversion's code (827)
rather than from plates at the previous input. At slow_cold the rising step
gives -0.085 LSB and the falling one 0.064 LSB (before, -0.066 and 0.042).

Input bound while SMP is high
-----------------------------

The interface used to say that VIN must hold until SMP falls. That rules out
the specification's own sine, which moves about 39 mV in the half cycle
between RST falling and SMP falling. What harms the sample is VTOP pulled
toward VSS, so the rule is now a bound: VIN may fall by at most 0.3 V in that
window. The track deck has a case at the bound (0.84 V to 0.54 V, 1 ns after
RST falls). It gives -0.0006 LSB at slow_cold and -0.041 LSB at fast_hot, with
VTOP at 0.17 V at its lowest, and the project row ``track_bound`` holds it.

Conversion at fast_hot reads one code low
-----------------------------------------

In the sign-off run, ``conv`` at fast_hot gave ideal - 1 at every input. The
inputs sit at k + 0.5 LSB, so the threshold moved by more than half an LSB.
We traced one conversion of 456.5 LSB at typ and at fast_hot and took, at each
decision, the input that the residue VTOP - VH implies. It was steady from
the fourth decision on, so nothing grows during the conversion, and it sat
0.43 LSB below the input at fast_hot (0.14 LSB at typ). The comparator then
resolved a residue of -0.1 mV the wrong way at the seventh decision, which
took the code one lower.

The deck ``sample_offset`` measures the first part on its own. It samples
456.5 LSB with the cycle map's timing, drives code 456 at cycle 3 and 457 at
cycle 4, and reads VTOP - VH where the comparator would decide. The one-code
step gives the gain, so the held input is absolute, with no reference to
cancel anything. drift_lsb is the change from cycle 4 to cycle 12, which is
the leakage of VTOP against VH. vin_kick_lsb is the lowest input in the
20 ns around RST falling.

=========== ============== ============ ============= ==============
corner      sample_err_lsb drift_lsb    offset_lsb    vin_kick_lsb
=========== ============== ============ ============= ==============
typ         -0.255         0.003        -0.252        -23.5
slow_hot    -0.183         0.001        -0.182        -15.9
slow_cold   -0.147         0.001        -0.146        -15.1
fast_hot    -0.435         0.013        -0.423        -31.1
fast_cold   -0.371         0.007        -0.364        -31.6
=========== ============== ============ ============= ==============

The leakage of VTOP against VH is 0.013 LSB over the conversion at fast_hot,
so VTOP and VH are matched in leakage and junctions per farad, and nothing in
the circuit was changed for it. The error is set at the sampling instant. The
VTOP switch's charge at RST falling reaches the plates and, through the legs,
kicks VIN by up to 31 LSB against its 1 kohm source, while VH's charge goes
into CH. With a 10 ohm source the same deck gave -0.207 LSB at fast_hot, so
about half of the error comes from the source impedance and half from the
switch's injection that the replica does not cancel in these conditions (the
reset deck, with the plates on 20 ohm sources, leaves 0.02 LSB). The offset
deck without mismatch adds the comparator's own systematic offset:
0.172 LSB at typ, 0.162 at slow_hot, 0.069 at fast_cold and -0.012 at
fast_hot. At slow_cold the deck first stopped with "CMP level was not
measured", which was read at the time as CMP not settling by the read
instant. The agree bench met it again and the log showed a low CMP read as
-2.7 nV, which the deck's check for a missing reading (a level below zero)
took for no reading. The check now looks for the -1 that the deck sets before
the measurement. These figures go into the model's offset.

The sampled input's offset budget
---------------------------------

With the extracted array, offset_lsb of ``sample_offset`` was still -0.354 LSB
at fast_hot and -0.300 LSB at fast_cold against the 0.3 LSB budget. About half
of it is the input kick through the 1 kohm source, which the application sets,
so the fix has to be in the replica. A narrower replica switch puts less
charge on CH at RST falling, VH then steps less than VTOP, and the difference
offsets the kick. The reset row holds that difference (the pedestal) to
0.2 LSB, so the width has room on both sides. Each trial ran ``reset`` and
``sample_offset`` at every corner in a scratch copy with only XMH changed.

======= ================================ ============================= ================================
attempt what was tried                   offset_lsb (worst corner)     pedestal_lsb (worst corner)
======= ================================ ============================= ================================
1       XMH at 2.1 um, the scaled width  -0.354 (fast_hot), missed     0.077 (fast_hot)
2       XMH at 1.9 um                    0.046 (fast_cold)             -0.201 (fast_hot), missed
3       XMH at 2.0 um                    -0.182 (fast_hot)             -0.073 (typ)
======= ================================ ============================= ================================

Attempt 1 is the sign-off run before this change, with the 10 ohm source
check described above. Attempt 2 overshot. At fast_hot each 0.1 um moves
the pedestal by about 0.14 LSB and the offset by about 0.17 LSB, so the two
rows leave a window from about 1.9 to 2.07 um, and 2.0 um sits near its
middle. Both rows are met there at every corner. The other corners gave offset_lsb
of -0.108 (typ), -0.118 (slow_hot), -0.091 (slow_cold) and -0.128 (fast_cold),
and pedestal_lsb between -0.062 and -0.073. The figures are from the schematic
blocks with the extracted array.

Power with the logic as kit cells
---------------------------------

The power row needs the logic at transistor level, so ``make cells``
synthesises sar_ctrl with Yosys onto the kit's standard cells and
``scripts/cells_netlist.py`` writes a sar_io with those cells in place of
d_cosim. The first runs of ``power`` at typ all stopped with "timestep too
small" at node vdd, at or shortly after the first drivers-on edge. We first
took it for a solver problem.

============ ============================================================= ============================
attempt      what was tried                                                result
============ ============================================================= ============================
1            kit-cell logic, the project's solver options                  stopped in the first
                                                                           conversion
2            100 pF of decoupling on VDD beside the macro                  stopped at 448 ns
3            method=trap                                                   stopped at 448 ns
4            supply resistor of 1 mohm                                     stopped at 698 ns
5            rshunt = 10 Gohm                                              stopped at 1.29 us
6            cshunt = 0.1 fF, alone and with rshunt = 1 Tohm               stopped at 635 ns, 667 ns
7            abstol = 0.1 nA, vntol = 10 uV, chgtol = 1 fC                 finished, 107.2 uA
============ ============================================================= ============================

Attempts 2 to 7 were run with ngspice directly on a copy of the generated
deck. The figure of attempt 7 was wrong, though. A run of ``logic_io`` with
the kit-cell sar_io in place of d_cosim (a dev copy of the deck) drew 55 uA
from VDD at the operating point, and the inputs of the PG3..PG0 buffers sat
at 0.67 V. Yosys gives NG3..NG0 the same wires as PG3..PG0, and the writer
named those wires after NG (whose buffers take PG's net), so nothing drove the
PG buffers' inputs. The floating inputs made the crowbar current and, most
likely, the convergence trouble. The writer now keeps the PG name for a shared
wire and stops with an error when a buffer's input has no driver, and
``tests/test_cells_netlist.py`` covers both.

With the buffers driven, the run without the looser tolerances still stopped
at 760 ns, and one with a 2 ns step limit at 323 ns, both at rising clock
edges where many flops switch at once. The deck therefore keeps the tolerances
of attempt 7 in its own ``.option`` line. A tenth of a nanoamp and 10 uV are
far finer than an average of tens of microamps needs, and they apply to this
bench alone. It then gave 52.6 uA at typ (49.0 uA from VDD, 3.6 uA from
VREFP), against 34.7 uA with the logic in d_cosim, so the logic and its clock
draw about 18 uA. The run over two conversions took 23 minutes of one core,
so the deck now averages over one. Every conversion has the same input, and
the figure stayed at 52.6 uA in 16 minutes.

A first conversion one code off at an interim array
---------------------------------------------------

With an interim layout of the array (since redrawn), one mismatch sample of
``conv`` at slow_hot gave the first conversion of 65.5 LSB as 65 and the
second as 66, which fails the project row ``conv_first``. The residues
before EOC showed that both conversions held the same input within 0.01 LSB
(65.52 and 65.53 LSB). The comparator, whose offset in that sample put its
threshold at the input, resolved the bit-1 trial the two ways on residues
about 10 uV apart. It was a coincidence of that sample,
not a first-conversion error like the 32 to 47 codes that the row was made
for. With the redrawn array the same three samples give 0 codes, and the row
keeps its limit of 0 codes.

The logic's first flow run
--------------------------

The first run of ``flow/run.sh`` missed setup by 0.082 ns at the slow corner
and hold by 0.048 ns at the fast one. PG and NG were decoded from code,
msb_driving, msb_release and active through two or three gates and a fanout
buffer, and the drivers get only 1.25 ns after the rising edge, because the
settle row gives the DAC 30 ns before CLKC rises. CLKC shared the data
outputs' minimum delay, so it was checked for hold against the very edge
that launches it. PG and NG now come from registers loaded with the next
cycle's value (an Icarus run beside the old RTL gave 0 mismatches over 289
conversions), and CLKC is bounded by its delay from the CLK port. The next
run met both with 0.317 and 0.131 ns (``doc/flow.rst``).

Range notes in the agree search
-------------------------------

The first agree run stopped at its first point, because the search fails a
point on any ngspice warning (ngspice drops a line that it cannot read with
only a warning). The rppd load resistors of the preamp print a note that
V(i1,c) is above the model's vmax in every comparator testbench. The search
now lets exactly that note pass and still fails every other warning, and its
tests hold both cases.

The comparator's memory
-----------------------

Review finding M2 found that the bit-8 decision remembers the bit-9 trial
before it. The ``memory`` deck (``doc/comparator.rst``) measures this as the
shift of the decision threshold at the converter input after a trial of
+256 LSB (code 512, then 256) and of -224 LSB (548, then 772), each against
the same decision after a 4 LSB trial, on the extracted array without
mismatch. The row allows 0.1 LSB. Attempts 2 to 4 ran in dev copies of the
deck with ngspice on signoff's corner netlists, attempts 1 and 5 with
``signoff sim`` (attempt 1 on the previous commit with this deck).

======= ============================================================ ========================== =========
attempt what was tried                                               memory_lsb                 status
======= ============================================================ ========================== =========
1       the comparator and drivers as they were                      2.09 (slow_hot),           missed
                                                                     2.00 (slow_cold),
                                                                     0.59 (typ)
2       an equaliser across the preamp outputs for the first 12 ns   1.81 (slow_hot)            missed
        after CLKC falls
3       B8's driver PMOS at 5.4 um, three times its ratio            0.156 (slow_hot)           missed
4       2 and 3 together                                             0.031 (slow_hot), bit-7    missed
                                                                     case 0.94 (slow_hot)
5       4 with the B7 and B6 PMOS at 2.7 and 1.35 um                 0.031 (slow_hot,           met
                                                                     slow_cold, fast_hot),
                                                                     0 (typ, fast_cold)
======= ============================================================ ========================== =========

In attempt 1 the shift was -2.09 LSB after the high trial and -0.75 LSB after
the low one at slow_hot (-2.00 and -0.59 LSB at slow_cold), and the memory
was 0.125 LSB at fast_hot and 0.094 LSB at fast_cold. Both shifts move the
carries early, as the review saw at 255 to 256 and 767 to 768.

We traced the step from 512 to 256 at slow_hot and slow_cold with the input at
256 LSB, against a copy that drove 256 from cycle 3 on (a dev copy of the deck
that saves VTOP, VH, the preamp's outputs and its tail). Two causes add up,
and VH shows the second.

The DAC settled late. B9 falls through its NMOS while B8 rises through a
1.8 um PMOS, which has a third of B9's width per farad. VTOP swung to 202 LSB
below VH 5 ns after the edge, was 4.6 LSB below it at 20 ns and 0.3 LSB at
25 ns. With 150 fF in place of each preamp input, VTOP - VH was still
0.185 LSB short of its final value when CLKC rose at slow_hot. The small trial
from 764 to 768, which crosses a major carry, carried 1.36 LSB of the same
settling, which is why each small trial of the deck differs from its second
code in B2 alone.

The preamp recovered late. The swing drove it into its clamp (OUTP at 0.26 V,
OUTN at 0.65 V), and from there its outputs return with a time constant of
about 5.5 ns, the 50 kohm loads on about 100 fF. When CLKC rose, the output
difference was still 26 mV (slow_hot) and 45 mV (slow_cold) below the held
copy's, which is 3.1 and 3.3 LSB at the input, while the residue stood at
+0.16 and +0.34 LSB. The latch integrates for about 7 ns at the slow corners
while the outputs go on recovering, so the threshold moved by about 2 LSB. The load
cannot get much faster. The preamp's input noise goes as 1/(A C_L), and its
current is at the 30 uA budget, so a shorter time constant costs the noise
row.

VH moved with the preamp. The tail fell by 139 mV with VTOP and took VH down
by 11.7 mV through M2's gate capacitance (the pair's n-well is on the tail),
and M2's gate-drain capacitance ties VH to OUTP. VH keeps its charge, so it
returns when the tail and the outputs do. At CLKC rising it was still 0.24 mV
(slow_hot) and 0.46 mV (slow_cold) low, which is the preamp's lag seen on VH
rather than a memory of its own. The latch's kick at CLKC rising moved
VTOP - VH by about -0.4 LSB in both copies alike, and its O and X nodes reset
every cycle, so the latch added no shift that we could see.

Attempt 2 missed because VTOP was still 25 to 70 LSB off when the equaliser
let go, so the preamp went back into its clamp. An ideal 1 kohm switch held
for 20 ns left the output 6.6 mV off at CLKC rising (slow_hot, trace), for
the same reason. Attempt 3 took the swing away, but the preamp still started
from the clamp level of the trial before (+450 mV) and was 2.2 mV off at
CLKC rising at slow_hot, which cost 0.156 LSB. Attempt 4 met the bit-8 cases,
but a dev copy of the deck with bit-7 cases (772 then 644, and 260 then 388)
gave a shift of -0.94 LSB at slow_hot, because B7's PMOS was as slow as
B8's had been. With attempt 5 the same copy gave 0.031 LSB.

The fix has two parts. The B8, B7 and B6 drivers now have B9's PMOS ratio, so
VTOP settles to within 0.02 LSB 15 ns after the edge at slow_hot, and the
latch shorts the preamp outputs for the first 9.3 to 12.5 ns after CLKC falls
(``doc/comparator.rst``), so the preamp starts from its balance once the DAC
has settled. The bit-9 decision follows the sampling phase, not a CLKC
falling edge, so it gets no equaliser. Before it, the floating MSB plates
leave VTOP about 30 LSB below VH and the preamp output 0.22 V off, which
this deck does not cover.

The other rows were run again with ``signoff sim`` after the change. comp
gave 0.220 LSB of noise at fast_hot (0.223 before) and noise_band 3.8 % at
most, latch_speed 17.96 ns at slow_hot (17.64 before) with no wrong
decision, and settle 12.4 ns at slow_cold, unchanged because B9's driver is.
The wider PMOS moved sample_offset by 0.006 LSB at most (-0.188 LSB at
fast_hot), and track gave -0.093 LSB at slow_cold and boot_stress 0.080 V at
fast_cold, both within 0.002 of the clean-clone run. The offset deck at typ
over seeds 1 to 10 gave a sigma of 0.561 LSB before and after, each seed
within 0.008 LSB of its old figure.

The first full run of the deck at fast_hot stopped with "timestep too small"
at node vdd of one copy, in the third search step. The deck set each step's
inputs with ``alterparam`` and ``reset``, and the same step run on its own
finished. The inputs are now set with ``alter`` on the sources, which keeps
the parsed circuit, and every corner finishes with the same figures as the
runs that did.

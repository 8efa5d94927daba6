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

Real loads in the block testbenches
-----------------------------------

The reset, sample_offset, leak and track decks used to load VTOP and VH with
a stand-in, a kit PMOS pair sized as the preamp's on an ideal 18.75 uA tail
and ideal 50 kohm loads. They now carry the real ``preamp`` (IBIAS from a
10 uA sink with 10 Mohm beside it) and the real ``latch`` on its outputs,
with CLKC from a kit buffer (sg13g2_buf_2) high in the second half of every
cycle from cycle 3 on, as the logic drives it. CMP carries 10 fF, and VTOP,
VH and the preamp outputs the wire estimates of ``plasar_core``. Each deck
reads VTOP and VH just before CLKC rises, where the comparator decides, so a
reading before the first decision (the pedestal, the first-trial VTOP, the
tracking error) holds no kick at all. sample_offset reads after decisions
too. At slow_cold the same deck with CLKC held low (a scratch copy) moved the
cycle-4 reading by 2 uV (0.003 LSB), so the latch's kick has died out
through the preamp's loads before the next reading.

The figures below are from ``signoff sim`` runs of each deck at the corners
of its rows, schematic blocks on the extracted array. "Stand-in" is the old
deck, "real loads" the new deck on the old VX switch, and "final" the new
deck with the VX switch and the B8 driver of the next two sections.

============= ============== ========== ========== ==========
figure        corner         stand-in   real loads final
============= ============== ========== ========== ==========
pedestal_lsb  typ            -0.073     -0.080     -0.068
pedestal_lsb  slow_hot       -0.064     -0.069     -0.063
pedestal_lsb  slow_cold      -0.071     -0.076     -0.068
pedestal_lsb  fast_hot       -0.062     -0.069     -0.050
pedestal_lsb  fast_cold      -0.066     -0.075     -0.058
offset_lsb    typ            -0.108     -0.120     -0.092
offset_lsb    slow_hot       -0.118     -0.155     -0.136
offset_lsb    slow_cold      -0.091     -0.154     -0.116
offset_lsb    fast_hot       -0.182     -0.173     -0.156
offset_lsb    fast_cold      -0.128     -0.119     -0.102
leak_lsb      fast_hot       0.104      0.075      0.075
track_err_lsb slow_cold      -0.093     -0.095     -0.107
track_err_lsb fast_hot       0.017      0.017      0.018
hold_fall     slow_cold      0.000      0.000      0.000
hold_fall     fast_hot       0.006      0.006      0.005
bound_fall    slow_cold      -0.001     -0.005     -0.005
bound_fall    fast_hot       -0.046     -0.008     -0.009
============= ============== ========== ========== ==========

With the real preamp the gain from one code to VTOP - VH at slow_cold fell
from 0.653 to 0.579 mV (sample_offset). The deck divides by its own gain, so
its offset stays absolute. The first-trial VTOP of the leak deck is now read
just before the bit-9 decision, 31 ns after the trial code rather than
10 ns, and it is 56 mV rather than 43 mV at fast_hot, so the off VTOP switch
leaks less. The replica switch XMH was left
at 2.0 um: both rows keep their margin, and it will be trimmed again with a
larger CH.

The MSB step pair and the B8 driver
-----------------------------------

The settle deck now makes the step pair of review finding N3. One front end
goes +512 LSB at cycle 3 (B9 to VREFP) and -256 LSB at cycle 4 (B9 back to
VREFN, B8 to VREFP), and a copy on its own supplies takes code 256 at cycle 3
and holds it. Both carry the real latch, clocked as in the converter.
``benches/settle_time.py`` judges VTOP from the first step to the bit-9
decision against its value at cycle 4, and VTOP - VH from the second step
against the copy. The LSB at the top plate is the MSB step over 512.

With the drivers as they were, the row missed at slow_cold: t_settle_ns was
30.75 ns against 30 ns, and at the bit-8 decision VTOP - VH read 0.418 LSB
below the copy (residue_lsb = -0.418). VTOP alone settled in 12.15 ns after
the first step. The second step set the miss. B9 falls through its 1.8 um
NMOS faster than B8 rises through its 1.8 um PMOS, so VTOP fell from 0.865 V
to 0.431 V, below VH, before it rose to 0.656 V, and B8 was pulled to
-0.24 V. Both preamp outputs were pulled down with it and VH dipped by
14 mV. Against the copy, VTOP alone took 29.6 ns to settle to 0.5 LSB and VH
alone 25.9 ns.

============ ============================================ ============ ============= ========
attempt      what was tried                               t_settle_ns  residue_lsb   status
============ ============================================ ============ ============= ========
1            drivers as before (B8 PMOS 1.8 um)           30.75        -0.418        missed
2            B8 PMOS 3.6 um in two fingers                14.2         0.006         met
3            B8 PMOS 5.4 um                               12.7         0.024         met
============ ============================================ ============ ============= ========

All three are ``settle`` at slow_cold with the extracted array (attempts 2
and 3 in a scratch copy of the netlist, attempt 2 again with ``signoff sim``).
The B8 PMOS was then 3.6 um, twice the usual ratio to its NMOS. The memory
fix below widened it to 5.4 um, B9's ratio. VTOP still
dips after the second step, but only to 0.524 V, above VH, and t_vtop_vh_ns
is 14.2 ns. The step pair judges
the bit-8 decision alone. The same race between a falling bit's NMOS and the
next bit's PMOS exists at every lower bit with half the step, and was not
simulated. The planted fault (``tests/faults/msb_driver_unit_width.patch``,
whose context follows the new lines) still fails the settle row, with
59.95 ns on a patched copy of the project.

At the other corners the same deck gives t_settle_ns of 14.2 ns (typ),
19.55 ns (slow_hot), 18.3 ns (fast_hot) and 11.85 ns (fast_cold), set by
VTOP's first step each time. residue_lsb is 0.008, 0.119, 0.041 and
0.006 LSB. At slow_hot the residue at the bit-8 decision is above the
0.1 LSB that the plan allows the comparator's memory and the residue
together, so the memory work will have to count it.

The VX switch and the stress bound
----------------------------------

boot_stress held B3..B0 at VREFN, so VX never rose there, and it ran at
fast_cold alone. It now has a fifth case, VIN = 0.45 V with the MSB plates at
VREFP, in which the LSB bank is at VREFP from cycle 9 until cycle 14, and the
row runs at slow_cold and fast_cold. On the single VX switch (1.1 um, gate at
VSS when off) that case put VX at 1.248 V at slow_cold, so the switch's VGD
was 1.248 V against the bound of 1.18 V and stress_margin_v was -0.068 V
(fast_cold 0.083 V). Before the case was added, the row gave 0.080 V at
fast_cold and 0.077 V at slow_cold.

The switch is now two NMOS in series. XMX1 on VX has its own gate GATEX,
lifted from the boost capacitor through XMPX while RST is high and returned
to VCM through XMNGX and XMNRX while RST is low. XMX2 on VCM keeps GATE. The
VX switch should still step VX with VTOP at RST falling, so each attempt was
first run with ``reset`` at typ.

======== ======================================================= ============= ============== =========
attempt  what was tried                                          VX step (mV)  VTOP step (mV) status
======== ======================================================= ============= ============== =========
1        XMX1 and XMX2 2.2 um, GATEX stack 2 um, XMPX 1 um       -4.70         -1.72          missed
2        XMX1 1.1 um, XMX2 2.2 um                                -3.12         -1.76          missed
3        XMX1 and XMX2 2.2 um, GATEX stack 4 um, XMPX 0.5 um     -4.44         -1.51          missed
4        XMX1 0.6 um, XMX2 1.1 um, GATEX stack 1 um, XMPX 0.5 um -1.76         -1.86          met
======== ======================================================= ============= ============== =========

The single switch gave -2.03 mV on VX against -2.02 mV on VTOP. A trace of
attempt 2 showed why the series pair puts more on VX. GATE falls within
0.2 ns of RST, while GATEX, which stops at VCM, takes about 0.5 ns. XMX2
therefore opens first, and its charge and all of XMX1's land on VX and on the node between
them, VXMID, which is left at about 0.2 V. A wider GATEX stack (attempt 3)
did not make GATEX the faster one and loaded the boost capacitor more. So
the widths were cut instead. A scratch sweep of the widths at typ (XMX1,
XMX2 and stack in um) gave VX and VTOP steps of -1.63 and -1.47 mV for 0.8,
0.8 and 4, -2.39 and -1.71 mV for 1.1, 1.1 and 2, -1.97 and -1.68 mV for
1.1, 0.6 and 2, -1.33 and -1.69 mV for 0.6, 0.6 and 2, and -1.66 and
-1.72 mV for 0.6, 1.1 and 2.

With attempt 4, boot_stress gives 0.083 V of margin at both corners, and the
row's worst is the bootswitch core again. The VX switch with its gate devices
reaches at most 0.99 V at slow_cold (bound 1.18 V) and 1.20 V at fast_cold
(bound 1.42 V), in each case the boosted gate over VCM while the switch is
on. In the LSB-high case at slow_cold, with VX at 1.248 V, XMX1 sees at most
0.96 V from VX to VXMID (VXMID stays above 0.29 V), and its gate sits at
VCM, 0.80 V below VX (a scratch copy of the deck running that case alone).

VX stays within 0.16 mV of VTOP at RST falling at every corner (reset). GATEX
loads the boost capacitor, so the boosted gate is 18 mV lower at typ, the VTOP
switch's on-resistance rose by 3 to 4 % (275 ohm at slow_cold, 318 ohm at
slow_hot, budget 400 ohm), and the tracking error at slow_cold went from
-0.095 to -0.107 LSB.

As a check of the whole converter, ``conv`` with ``--samples 0`` gave
err_lsb = 0, step_err_lsb = 0 and first_diff = 0 at typ and at slow_cold,
with VX between 0.293 and 1.221 V at typ and between 0.311 and 1.222 V at
slow_cold (extracted array).

Carries of bits 8 and 7 early at slow_hot
-----------------------------------------

The carry trace's check at slow_hot, on the present circuits with the
extracted array, found the 255 to 256 transition at 253.912 LSB on
transistors against 255.958 LSB in the model, and 383 to 384 at 383.467
against 383.958 LSB (``doc/model.rst``). Codes 254 and 255 are therefore
missing at the corner of the DNL row, as review finding M2 found. The cause is
the comparator's memory of the trial before, which the model then lacked
(no memory deck yet). The fix is in two parts. The memory is being removed
from the comparator, and whatever remains enters the model from
``benches/memory.sp`` at its corner. The rows carry_256 and carry_384
(0.15 LSB) fail until both are in.

Offset sigma at the model's corner
----------------------------------

The model's offset sigma was a typed-in 0.89 LSB from 30 seeds at typ. The
model bench now runs the offset deck over seeds 1 to 12 at its own corner,
and at slow_hot (extracted array, schematic comparator) that gave 0.530 LSB.
The figure moves no DNL or INL figure and moved the median SNDR by under
0.01 dB.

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

Comparator offset with the offset storage
-----------------------------------------

The offset deck now holds dac_reset, so the pedestal left by the replica and
its mismatch are in the figure, and it searches in eight steps (31 uV). The
project row ``offset`` judges its sigma over 30 seeds at typ, slow_cold and
fast_hot against 0.5 LSB, and we designed to 0.38 LSB. On the comparator as
it stood the deck gave 0.864 LSB at typ (30 seeds) and 1.51 LSB at fast_hot
(10 seeds). We then switched the kit's mismatch off on every device but one
group, in dev copies of the netlists (typ, 20 seeds):

============================ =============== ==================
mismatch on                  typ (20 seeds)  fast_hot (10 seeds)
============================ =============== ==================
preamp pair                  0.736           0.60
latch                        0.296           0.73
preamp rppd loads            0.129           not run
dac_reset (pedestal)         0.069           not run
============================ =============== ==================

The pair's own 0.39 mV of threshold mismatch is joined by its length
mismatch, which the kit draws once per instance (2 nm, so 0.4 % at
L = 0.5 um) and which does not shrink with area. A dev deck of the latch
alone, inputs driven through 500 ohm, gave an input offset of 2.30 mV at typ
and 3.74 mV at fast_hot (20 seeds). At fast_hot its NMOS regenerating pair
alone gave 3.39 mV, its reset devices and tail 2.15 mV, its input pair
1.38 mV and its PMOS regenerating pair 0.98 mV. Divided by a preamp gain of 8
at fast_hot, the latch alone was over the budget.

======= ========================================================= ======================================= ==========
attempt what was tried                                            sigma (LSB)                             status
======= ========================================================= ======================================= ==========
8       CH 57.7 um (5.0 pF, near VTOP's), replica 3.8 um, the     1.21 at fast_hot (10 seeds)             missed
        memory fix's equaliser
9       offset storage at the latch inputs behind the one-stage   0.44 at typ, 1.11 at fast_hot (10       missed
        preamp, inputs reset to VCM                               seeds), 1.19 with thick-oxide switches
10      latch resized: NMOS regenerating pair 4/1 um, reset       latch alone 2.54 and 2.21 mV at         missed
        devices 1/0.5 um                                          fast_hot; latch_speed 26.9 and 27.4 ns
                                                                  at slow_hot, two wrong decisions
11      two preamp stages inside the storage, equaliser on both   0.079 typ, 0.18 fast_hot, 0.19          missed
        stages' outputs                                           slow_cold with a mean of +0.46 (10
                                                                  seeds)
12      storage between the stages, second stage driving the      memory 0.5 at slow_hot, search out of   missed
        latch                                                     its window at slow_cold
13      two stages inside the storage, latch inputs reset to a    0.124 typ, 0.098 slow_cold, 0.292       met
        local 0.4 V, equaliser on the first stage only, CLKC      fast_hot (30 seeds)
        pulse in cycle 2
======= ========================================================= ======================================= ==========

Every figure is from ``signoff sim`` of the offset deck (attempt 10 of a dev
latch deck and latch_speed) on schematic blocks with the extracted array.
Attempt 8 lowered cratio from 1.31 to 1.22 at typ and left the pair and the
latch as they were. In attempt 9 the storage removed the pair and its loads,
but the latch was divided by one stage's gain and by the coupling ratio, and
fast_hot got worse. Attempt 10 showed that the latch cannot be made quiet
enough on its own and stay fast. Attempt 11 met the sigma, but the mean at
slow_cold sat 0.34 LSB above the nominal offset. The second stage's outputs
rest at the stored offset times its gain (tens of mV), and the equaliser
shorted them after every decision, so at the next decision they had not
returned. The same circuit without the equaliser gave 0.05 LSB at slow_cold.
In attempt 12 the coupling caps loaded the first stage during RST (about
24 ns), and the NMOS reset switch at VCM had only 0.63 V of gate drive at
slow_cold, so the stored value was not settled when RST fell.

Attempt 13 is the design in ``ip/preamp.spice`` (``doc/comparator.rst``).
The first stage's offset times both gains rests on the second stage's
outputs, the storage caps hold it, and the equaliser shorts only the first
stage, whose resting difference is that offset times its gain alone (a few
mV). The row has about 0.21 LSB of margin at its worst corner, fast_hot.

The two-stage preamp and its first runs
---------------------------------------

The way to attempt 13 met several failures. Each was found with
``signoff sim`` on schematic blocks with the extracted array.

* The memory deck's first decisions went the wrong way at four corners. The
  MSB plates float from SMP falling until cycle 3 and leave VTOP about 30 LSB
  below VH, which drives both stages into their limits, and the first
  decision had no equaliser before it. The logic now raises CLKC in the low
  half of cycle 2 as well. That decision is never read, and its falling edge
  starts the equaliser as the first trial is driven.
* With a second stage of 64/0.5 um, memory was 0.22 LSB at slow_hot. The
  second stage's gate and Miller capacitance loaded the first stage, which
  then recovered with about 17 ns instead of 8 ns. At 32/0.5 um it gave
  0.031 LSB.
* At slow_cold memory was 0.094 LSB, because the DAC still moved when the
  equaliser let go. The equaliser's delay resistor went from 385 to 520 um,
  so it now lasts 11.6 to 15.2 ns, and memory fell to 0.031 LSB.
* Resetting the latch inputs to VCM drew the second stage's swings during
  tracking from VCM's 1 kohm, and track at slow_cold fell from -0.20 to
  -0.30 LSB against its 0.25 LSB row. The inputs are now reset to VB, a
  local level of 5 uA in rppd with a MIM cap, and track gave -0.20 LSB.
* With VB at 0.475 V, latch_speed took 19.7 ns at slow_cold. At 0.4 V it
  takes 12.2 ns.
* One offset sample at slow_cold stopped in its operating point, because the
  latch inputs float while RST is low. The deck now sets them with ``.ic``
  and no longer runs an ``op`` of its own.
* The memory deck stopped with "timestep too small" in the latch at
  fast_cold on one search step, with a 0.5 ns step limit as well as with
  none. It now runs with 0.25 ns, and every corner finishes.

The preamp now draws about 54 uA at typ with IBIAS, where the plan's budget
gave it 30 uA, and the power row is still far from its limit.


The review of the two-stage comparator
--------------------------------------

A helper with no part in the comparator's design then read the revised
preamp, latch, benches and the model's inputs, by reading, hand calculation
and dev decks of its own in a scratch copy (findings P1 to P5 in
``doc/design_review.rst``). Two findings changed the circuit.

* P1, serious. The latch inputs float behind the storage caps between RST
  and RST. A run of nine saturated decisions of one sign swung the second
  stage so far that OUTP dipped to -0.12 V at fast_hot, the storage switch's
  drain junction and channel leaked, and the next decisions near zero moved
  by 0.18 and 0.23 LSB. The second stage now has the same NMOS diode clamp as
  the first. In the reviewer's deck the shifts became -1.3 and +1.8 mV at the
  second stage's outputs and the latch inputs stayed above 0.005 V.
* P3, minor. The sampling edge kicks the first stage into its clamp, and at
  slow_cold its outputs had not settled when RST fell, so the stored offset
  held 0.128 LSB that depended on the last trial of the conversion before.
  An equaliser on the first stage's outputs now acts at the start of RST
  (EQR). In the reviewer's kick deck at slow_cold the stored error fell from
  0.13 to 0.05 LSB with a 19.7 um delay cap, and to 0.007 LSB with 24 um,
  whose pulse (75 to 115 ns) ended too close to RST falling at slow_hot, so
  19.7 um (56 to 86 ns) stays.

P2 (the equaliser undoes about 16 % of the first stage's stored offset; the
noise figure's referral through the AC gain reads 15 to 20 % low), P4 (the
preamp draws 54 uA against the plan's 30 uA, and the delay inverters add a
few uA of crowbar current) and P5 (stale text in the latch and the plan's port
list) changed no circuit. With the clamp and EQR the offset deck gave 0.32
LSB at fast_hot over seeds 1 to 10 and 0.305 LSB over seeds 1 to 30
(``signoff sim`` of the offset row at fast_hot). A dev copy without the new
clamp gave 0.435 LSB over seeds 1 to 10, and one without EQR the same
figures as the design at the nine seeds that finished.

The model's nominal offset and the carry rows
---------------------------------------------

The carry rows (``carry_256``, ``carry_384``) compare the model's carry with
the transistor converter's at slow_hot and slow_cold against 0.15 LSB.

======= ================================================================ ========================== ======
attempt what was tried                                                   carry_256 / carry_384      status
                                                                         (LSB, worst corner)
======= ================================================================ ========================== ======
1       rows added with the model as it was (no memory)                  2.05 / 0.49 at slow_hot    missed
2       the memory fix, the memory deck's shifts in the model            met (clean-clone CI run    met
                                                                         of that commit)
3       the two-stage preamp with the offset storage                     0.156 / 0.177 at slow_cold missed
4       the stage-2 clamp and EQR                                        0.115 / 0.177 at slow_cold missed
5       the model's nominal offset from the front end's small trials     see doc/model.rst          met
======= ================================================================ ========================== ======

Attempt 1 is the carry helper's run, attempt 2 the clean-clone CI run of the
merged memory fix, 3 the full ``signoff run`` of the two-stage preamp, and 4
``signoff sim`` of the two agree benches at both corners. After attempt 4 the model stood 0.11 LSB
above the transistor converter at every slow-corner carry, 512 included,
where no trial comes before and no memory enters, so the fault was in the
static offset and not in the memory. The model took the comparator's nominal
offset from the offset deck (``comparator_offset_lsb``, the search less the
replica's pedestal) and the sampled input's from ``sample_offset``. The
memory deck's small trials measure the two together on the converter's own
front end, and they matched the transistor converter where the sum did not
(``signoff sim`` of agree, agree_256, agree_384 and memory):

=========== ======== ============= ========== ============== =============
corner      code     offset deck + model then small trials   transistor
                     sample offset (LSB)      (mean, LSB)    (LSB)
                     (LSB)
=========== ======== ============= ========== ============== =============
typ         512      -0.083        512.08     0.063          512.05
slow_hot    256      -0.153        256.15     0.063          256.04
slow_cold   256      -0.130        256.13     0.016          256.02
slow_cold   384      -0.130        384.17     0.016          383.99
fast_hot    512      -0.132        512.13     0.125          512.12
fast_cold   512      -0.084        512.08     0.078          512.09
=========== ======== ============= ========== ============== =============

The model at 384 adds the memory deck's shift after the trial (0.0625 LSB at
slow_cold). Why the offset deck's reading differs at the slow corners alone
is not settled: its RST, plate step and two decisions are timed apart from
the converter's cycle map, and the preamp's state before its decisions is
not the one that the sampling kick leaves. The model now takes the
comparator's nominal offset as the mean small-trial offset less the sample
offset, and the offset deck gives its sigma alone (``doc/model.rst``).

boot_stress's operating point at slow_cold
------------------------------------------

In the full ``signoff run`` of issue 11 the boot_stress deck gave no value at
slow_cold: the operating point of its fifth case failed in gmin stepping,
source stepping and ngspice's transient fallback, with every node at NaN.
The deck alters the input and the plate level before each case, and it was
the only front-end deck without starting levels for the preamp's outputs
after the offset storage came in. It now sets the latch inputs to 0.4 V and
the top plates and VH to VCM with ``.ic``, as the other decks do, and a copy
of that run's deck with the same lines finished all five cases
(stress_margin_v 0.083 V).

Memory at the crossing slow_cold_hv
-----------------------------------

The crossings run of issue 11 (``doc/crossings.rst``, third run) found the
memory row at 0.156 LSB at slow_cold_hv (ss, 1.32 V, -40 C, wcs passives),
after the large trial below the input, against 0.1 LSB; at slow_cold it is
0.063 LSB. The likely cause is the second stage's recovery, which no
equaliser helps and which the higher supply and the wcs loads make slower.
No attempt has been made yet, and the item is on the pending list.

The MSB trial of an input above mid-scale
-----------------------------------------

The settle deck started every plate at VREFN, as for an input of 0 V, so its
MSB trial only ever took VTOP up. For an input above mid-scale the trial takes
VTOP down instead, to about 0.03 V at full scale. The deck now has a second
step pair that starts from a full-scale input's plate levels. With the input
pair at 128/0.5 um that pair missed the settle row by far at slow_cold: VTOP
was still 5.77 LSB from its final value 30 ns after the trial and came within
0.5 LSB only after 57.3 ns, while the up pair took 13.15 ns. Every other
corner was alike (7.8 LSB off at 30 ns at fast_hot).

The cause is the preamp's VTOP device XM1. With its gate near VSS it takes
the whole tail and sits in triode, so its channel and TAIL follow OUT1N. The
equaliser holds OUT1N near 0.53 V for the first 12 ns after the trial, and
once it opens OUT1N climbs to 0.65 V through the 43 kohm load with a time
constant of about 20 ns, much of it XM1's own gate capacitance. VTOP follows
through that gate by about a tenth. An upward step turns XM1 off instead.

The attempts ran in a scratch copy of the settle deck with both pairs, at
slow_cold and fast_hot on the extracted array. The table gives the down
pair's VTOP time until the bit-9 decision (31.2 ns means that VTOP had not
settled by then) and its error 30 ns after the trial.

======= ============================================== ==================== ==================== ======
attempt what was tried                                 slow_cold            fast_hot             status
======= ============================================== ==================== ==================== ======
1       input pair 128/0.5 um, as released             31.2 ns (-5.77 LSB)  31.2 ns (-7.84 LSB)  missed
2       first-stage clamps of 10/0.5 um                31.2 ns (-3.17 LSB)  31.2 ns (-4.33 LSB)  missed
3       PMOS cascodes (64/0.5 um) on the pair's        16.8 to 17.2 ns      23.5 to 31.2 ns      missed
        drains, gate at an ideal 0.28 to 0.38 V
4       input pair 32/0.5 um                           27.3 ns (-0.37 LSB)  30.4 ns (-0.53 LSB)  missed
5       input pair 32/0.25 um                          18.1 ns (-0.07 LSB)  20.9 ns (-0.19 LSB)  met
======= ============================================== ==================== ==================== ======

Wider clamps lower the level that OUT1N climbs to, but cost gain at fast_hot
(25.1 against 30.6 with 10 um). The cascodes hold XM1's drain, but at 1.08 V
the cascode's source has a window of about 60 mV between the pair's
saturation at balance and its own with the whole tail, and it broke the up
pair: VTOP - VH was still 0.86 LSB off the copy at the bit-8 decision at
slow_cold, and VTOP took 25 ns at fast_hot. Attempts 4 and 5 cut the gate area, which sets both
the coupling and the time constant. The pair's offset is stored, so it needs
no area, and at 9.4 uA a side a shorter L keeps it nearer weak inversion than
a narrower W does. At 32/0.5 um the preamp gain at fast_hot fell to 24.7 and
comp_noise rose to 0.181 LSB, at 32/0.25 um they are 25.8 and 0.177 LSB. At
32/0.13 um the pair's VSG rose so far that the first tail kept only 35 mV of
margin at slow_cold (``comp``). Attempt 5 is the released pair.

The smaller pair also loads VTOP less, so the full-scale first trial takes
VTOP closer to VSS (21.5 mV against 51.8 mV at fast_hot) and the off VTOP
switch leaks more: the leak row reads 0.183 LSB against 0.084 LSB before, with
the 0.25 LSB limit.

The first conversion after reset and the RST-start equaliser
------------------------------------------------------------

With the input pair at 32/0.25 um the full sign-off run missed conv_first at
slow_hot in mismatch sample 3: the first conversion of 65.5 LSB read 66 and
the second 65. Scratch copies of that run's deck (two conversions each) put
the first conversion's transition between 65.3 and 65.4 LSB and the later
ones' between 65.50 and 65.55 LSB. The pair at 128/0.5 um on the same seed
gave 65.30 to 65.35 and 65.45 to 65.50 LSB, so the shift of about 0.15 LSB
was there before, and the new draw only moved the transition across the
input.

The cause is the equaliser at the start of RST. It lasted 79 ns at
slow_hot, and RST falls 125 ns after it rises, so the second stage was
still settling toward its stored offset when RST fell (38 mV of a final
43 mV at its outputs) and kept moving afterwards. The first conversion gets
no equaliser pulse, because the precharge cycle is too short for RD to
discharge, and it stored the settled value. The smaller pair's larger
offset makes that stored value, and so the error, larger. A 14 x 14 um XCR
shortens the pulse to 28 to 43 ns over the corners (51 to 79 ns with
19.7 um, from a dev deck of the preamp alone). The latch inputs at the
deciding trial then differ by 0.5 mV between the first and second
conversion instead of 3.6 mV, and both conversions of 65.4 LSB read 65.
With 12 um the difference was 0.3 mV and with 16 um 1.1 mV. We kept 14 um
for the longer cover of the sampling kick at the fast corners.

Testbenches
===========

Every testbench is a plain ngspice deck under ``benches/``. ``signoff run
signoff/plasar.toml`` runs each at the corners of its rows, with three
fixed-seed mismatch samples a corner where a row asks for them, and judges
the figures that the deck or its script prints. The logic's own testbench runs
in Icarus (``make logic-bench``). Some benches are commands rather than
decks: ``model``, ``agree``, ``agree_256``, ``agree_384`` and
``carry_trace`` (``doc/model.rst``), which run the project's decks
themselves, and ``flow`` (``doc/flow.rst``).

============= ========================================= =============================== ==========================
deck          figures                                   rows                            corners
============= ========================================= =============================== ==========================
conv          err_lsb, first_diff, step_err_lsb,        conv_typ, conv_corners,         typ, and every corner with
              residue, lowest VTOP and VX               conv_step, conv_first           three samples
comp          noise_lsb (1 GHz and 10 GHz), gain,       comp_noise, noise_band          every corner
              cratio, tail margin
settle        t_settle_ns, t_vtop_ns, t_vtop_vh_ns,     settle                          slow_cold
              residue_lsb, each also for the up and
              the down pair, msb_step of each pair
power         i_total_ua                                power                           typ
reset         pedestal_lsb, steps of VTOP, VH and VX,   reset_pedestal                  every corner
              r_top_ohm
leak          leak_lsb                                  leak                            fast_hot
track         track_err_lsb, hold_fall_err_lsb,         track, track_hold, track_bound  slow_cold, fast_hot
              bound_fall_err_lsb, early_fall_err_lsb
latch_speed   t_decide_ns, wrong                        latch_decide, latch_wrong       every corner
logic         failures and unknown outputs              logic_bench                     none (Icarus)
boot_stress   device voltages, VX and the VX switch,    boot_stress                     slow_cold, fast_cold
              leg resistance, stress_margin_v
sample_offset sample_err_lsb, drift_lsb, offset_lsb     sample_offset                   every corner
memory        shift_high_lsb, shift_low_lsb,            memory                          every corner
              overdrive_high_lsb, overdrive_low_lsb,
              memory_lsb, offset_high_lsb,
              offset_low_lsb
model         dnl_yield_pct, sndr_median_db, worst DNL  dnl_yield, sndr, sndr_stretch   slow_hot
              and INL, ENOB, error shares
agree         model_lsb, transistor_lsb, carry_diff_lsb model_agree                     every corner
agree_256     as agree, at 255 to 256                   carry_256                       slow_hot, slow_cold
agree_384     as agree, at 383 to 384                   carry_384                       slow_hot, slow_cold
carry_trace   every carry of bits 9 to 6, max           no row                          ``make carry-trace``,
              difference                                                                every corner
flow          setup_slack_ns, hold_slack_ns,            flow_setup, flow_hold,          none (own slow and fast
              route_violations                          flow_route                      Liberty corners)
offset        offset_lsb, pedestal_lsb,                 offset (sigma of offset_lsb)    typ, slow_cold, fast_hot,
              comparator_offset_lsb                                                     30 seeds each
array_dnl     dnl_worst_lsb and every carry             array_dnl (dac_array)           typ, slow_cold, fast_hot
caps          Cj, Cs, C_TX, Cp,MSB, Cp,LSB, C_L         bridge_trim (dac_array)         typ (printed at all three)
layout_rules  violations                                layout_rules (dac_array)        none (geometry)
logic_io      edges and levels of sar_io                no row                          dev runs
============= ========================================= =============================== ==========================

Loads and clocks of the block testbenches
-----------------------------------------

The front-end testbenches (reset, sample_offset, leak, track, settle and
boot_stress) load each block with its real next stage, as the converter
does. VTOP and VH carry the ``preamp`` with IBIAS from a 10 uA sink and
10 Mohm, the preamp carries the ``latch``, CMP carries 10 fF, and VTOP, VH
and the preamp outputs carry the wire estimates of ``plasar_core``. CLKC comes from a kit
buffer and is high in the second half of every cycle from cycle 2 on, as
the logic drives it (the decision of cycle 2 is never read), and each testbench counts its cycles from RST falling
at the rising edge of cycle 2. Readings of VTOP and VH are taken just
before CLKC rises, where the comparator decides. The reset, leak and track
readings all come before the first decision. sample_offset reads after
decisions too, and holding CLKC low moved its reading by 0.003 LSB at
slow_cold. boot_stress holds CLKC low, because no decision sets a device
voltage there.

The settle testbench runs four front ends in one transient run, each on its
own supplies. They form two step pairs, each with a copy that holds the
pair's second code, because the settle row names no input and so must hold
for an MSB step in either direction.

The up pair starts with every plate at VREFN, as for an input of 0 V. It
goes +512 LSB at cycle 3 (B9 to VREFP) and -256 LSB at cycle 4 (B9 back to
VREFN, B8 to VREFP), and its copy takes code 256 at cycle 3. The down pair
starts as for a full-scale input, with B9..B4 and BX at VREFP and B3..B0 at
VREFN. At cycle 3 every plate but B9 goes to VREFN (-512 LSB), at cycle 4 B8
goes back to VREFP (+256 LSB), and its copy takes code 768 at cycle 3.
B7..B4 and BX share one gate control in the deck.

``benches/settle_time.py`` finds each pair's steps from the edges of its
gate control (g9 for the up pair, g8_down for the down pair) and prints the
figures below. One LSB at the top plate is the pair's MSB step over 512.

=================== =================== ============= ===========================================
up pair             down pair           worst         figure
=================== =================== ============= ===========================================
msb_step_up_mv      msb_step_down_mv                  VTOP's MSB step, negative for the down pair
t_vtop_up_ns        t_vtop_down_ns      t_vtop_ns     VTOP from the first step until the bit-9
                                                      decision, against its value at cycle 4
t_vtop_vh_up_ns     t_vtop_vh_down_ns   t_vtop_vh_ns  VTOP - VH from the second step over 60 ns,
                                                      against the held copy
t_settle_up_ns      t_settle_down_ns    t_settle_ns   the later of the two times
residue_up_lsb      residue_down_lsb    residue_lsb   VTOP - VH less the copy's at the bit-8
                                                      decision
=================== =================== ============= ===========================================

The worst time is the largest of both pairs, and the worst residue is the
one of larger magnitude, with its sign. The settle row judges t_settle_ns.
A VTOP that is still outside 0.5 LSB at the bit-9 decision reads the whole
window, about 31.3 ns. The script fails unless the up pair's MSB step rises
and the down pair's falls, each by at least 50 mV, and it fails on a missing
column, a missing edge or a waveform that ends before a window does.

The table gives the settle deck at slow_cold from the clean-clone CI run of
commit 1268fdc and at the other corners from ``signoff sim`` runs of the same
commit, on the extracted DAC array with the other blocks as schematics.

========= ====== ============== ========= ============== ========= ==========
corner    pair   MSB step (mV)  VTOP (ns) VTOP - VH (ns) settled   residue
                                                         (ns)      (LSB)
========= ====== ============== ========= ============== ========= ==========
slow_cold up     430.7          11.45     10.45          11.45     0.000
slow_cold down   -429.9         17.9      7.05           17.9      -0.001
typ       up     429.6          10.6      7.4            10.6      0.000
typ       down   -428.4         20.2      4.0            20.2      0.000
slow_hot  up     430.8          10.5      11.15          11.15     0.000
slow_hot  down   -428.9         17.9      8.85           17.9      0.008
fast_hot  up     428.2          10.5      6.35           10.5      -0.001
fast_hot  down   -426.0         20.65     5.1            20.65     0.182
fast_cold up     428.2          10.4      5.4            10.4      0.000
fast_cold down   -427.4         19.25     3.1            19.25     0.000
========= ====== ============== ========= ============== ========= ==========

The down pair sets t_settle_ns at every corner. Its VTOP settles more slowly
than the up pair's because the preamp's VTOP device is in triode after a
downward MSB step (``doc/comparator.rst``).

CPU time
--------

The times below are the wall time of each run in the sign-off runs on a machine
with 8 cores, with up to 8 runs at once, so they are close to the CPU time of
one core. Each ngspice run uses one thread.

============= ================================================ ===================
deck          corner                                           seconds a run
============= ================================================ ===================
power         typ                                              about 1200
conv          typ                                              263
conv          typ, three samples                               247 to 265
conv          slow_hot, three samples                          237 to 242
conv          slow_cold, three samples                         230 to 253
conv          fast_hot, three samples                          219 to 231
conv          fast_cold, three samples                         229 to 244
boot_stress   slow_cold, fast_cold                             about 195 each
track         slow_cold                                        118
sample_offset typ                                              23
leak          fast_hot                                         34
settle        slow_cold, four front ends                       55
reset         typ                                              8

boot_stress   fast_cold                                        138
track         slow_cold, fast_hot                              98, 92
sample_offset every corner                                     13 to 14
memory        every corner                                     130 to 180
leak          fast_hot                                         14
settle        slow_cold                                        5
reset         every corner                                     3 to 4
comp          every corner                                     1 to 2
latch_speed   every corner                                     1 to 2
agree         every corner, 10 points, three at once           222 to 260
model         slow_hot, before the offset sigma run            38
flow          none                                             173 (2 threads)
array_dnl     typ, slow_cold, fast_hot                         under 1
caps          typ, slow_cold, fast_hot                         about 2
layout_rules  none                                             about 2
============= ================================================ ===================

The six front-end decks changed with the real comparator loads (boot_stress,
track, sample_offset, leak, settle and reset) were timed again as the user
CPU time of ``signoff sim`` on one corner each, and boot_stress as half of a
run of both corners, on a machine shared with other runs. The settle time
is the user CPU time of a ``signoff sim`` run at slow_cold of commit 588d86b
on an idle machine (54.9 s). Before
the change they took 138 s (boot_stress at fast_cold alone), 98 s, 13 to
14 s, 14 s, 5 s and 3 to 4 s in the sign-off run. The boot_stress row now
runs at two corners and with a fifth case, so it adds about 250 s of CPU.
Over the corners of their rows the six decks take about 870 s of CPU,
against about 430 s before.

The benches added for the comparator's memory were timed in CPU seconds on a
busy machine, with two ngspice runs at a time (``doc/model.rst``). The carry
searches come from the carry trace's check, which runs the same search as
agree_256 and agree_384. Those benches also read the array and run the
offset, sample_offset and memory decks before they search (26.5 s of CPU at
slow_hot up to the memory deck, in a run that stopped there because the deck
is not written yet). With both at two corners and the longer model bench, a
sign-off run gains about 1,100 s of CPU.

============= ================================================ ===================
bench         corner                                           CPU seconds
============= ================================================ ===================
model         slow_hot, with the offset sigma run              199
agree_256     slow_hot, search points alone (11 points)        224
agree_384     slow_hot, search points alone (9 points)         202
carry_trace   every corner, 75 searches (issue 11's run)          26,485 (points alone)
============= ================================================ ===================

The memory figure is the CPU time of ``signoff sim`` runs at each corner,
eight transient runs of four front ends and comparators each.

Issue 11 added the offset row and changed what the model benches read. The
times below are wall times of single ``signoff sim`` runs (one thread each)
on a machine that ran 4 to 8 other ngspice runs at once, so they are close
to, and somewhat above, one core's CPU time.

============= ================================================ ===================
bench         corner                                           seconds a run
============= ================================================ ===================
offset        fast_hot, one seed (eight search steps)          45 to 49
offset        the row: 30 seeds at three corners               about 4,000 in all
memory        typ                                              about 305
agree         every corner: the memory deck added              about 230 to 305
agree_256     slow_hot, slow_cold (search points alone)        263 to 290
agree_384     slow_hot, slow_cold (search points alone)        276 to 304
============= ================================================ ===================

The agree bench at 512 now runs the memory deck for the model's nominal
offset (``doc/model.rst``), which adds about 1,300 s of CPU over the five
corners, and the offset row adds about 4,000 s. The model bench no longer
runs the offset deck for its nominal figure, only its twelve seeds.

The conv runs are about 30 % longer than in the first cut, because the
extracted array carries every wiring capacitance as its own element. The
dac_array configuration (DRC, LVS, extraction, its rows and the layout fault)
takes about 30 s and runs first.

The power run sets the length of the whole sign-off run, because it starts
after the conversions and runs alone for most of its time. In a clean clone
``.ci/run`` took 30.4 minutes of wall time (121 minutes of CPU), of which the
converter's rows took 1739 s. The power run was not moved to the front of the run.
The agree runs are wall times with three ngspice runs at once. The search
points alone took 245 to 293 s of CPU a corner.

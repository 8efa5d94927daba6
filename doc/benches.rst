Testbenches
===========

Every testbench is a plain ngspice deck under ``benches/``. ``signoff run
signoff/plasar.toml`` runs each at the corners of its rows, with three
fixed-seed mismatch samples a corner where a row asks for them, and judges
the figures that the deck or its script prints. The logic's own testbench runs
in Icarus (``make logic-bench``). Three benches are commands rather than
decks: ``model`` and ``agree`` (``doc/model.rst``), which run the project's
decks themselves, and ``flow`` (``doc/flow.rst``).

============= ========================================= =============================== ==========================
deck          figures                                   rows                            corners
============= ========================================= =============================== ==========================
conv          err_lsb, first_diff, step_err_lsb,        conv_typ, conv_corners,         typ, and every corner with
              residue, lowest VTOP and VX               conv_step, conv_first           three samples
comp          noise_lsb (1 GHz and 10 GHz), gain,       comp_noise, noise_band          every corner
              cratio, tail margin
settle        t_settle_ns                               settle                          slow_cold
power         i_total_ua                                power                           typ
reset         pedestal_lsb, r_top_ohm                   reset_pedestal                  every corner
leak          leak_lsb                                  leak                            fast_hot
track         track_err_lsb, hold_fall_err_lsb,         track, track_hold, track_bound  slow_cold, fast_hot
              bound_fall_err_lsb, early_fall_err_lsb
latch_speed   t_decide_ns, wrong                        latch_decide, latch_wrong       every corner
logic         failures and unknown outputs              logic_bench                     none (Icarus)
boot_stress   device voltages, leg resistance,          boot_stress                     fast_cold
              stress_margin_v
sample_offset sample_err_lsb, drift_lsb, offset_lsb     sample_offset                   every corner
memory        shift_high_lsb, shift_low_lsb,            memory                          every corner
              overdrive_high_lsb, overdrive_low_lsb,
              memory_lsb, offset_high_lsb,
              offset_low_lsb
model         dnl_yield_pct, sndr_median_db, worst DNL  dnl_yield, sndr, sndr_stretch   slow_hot
              and INL, ENOB, error shares
agree         model_lsb, transistor_lsb, carry_diff_lsb model_agree                     every corner
flow          setup_slack_ns, hold_slack_ns,            flow_setup, flow_hold,          none (own slow and fast
              route_violations                          flow_route                      Liberty corners)
offset        offset_lsb                                no row                          dev runs, 30 seeds at typ
array_dnl     dnl_worst_lsb and every carry             array_dnl (dac_array)           typ, slow_cold, fast_hot
caps          Cj, Cs, C_TX, Cp,MSB, Cp,LSB, C_L         bridge_trim (dac_array)         typ (printed at all three)
layout_rules  violations                                layout_rules (dac_array)        none (geometry)
logic_io      edges and levels of sar_io                no row                          dev runs
============= ========================================= =============================== ==========================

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
model         slow_hot                                         38
flow          none                                             173 (2 threads)
array_dnl     typ, slow_cold, fast_hot                         under 1
caps          typ, slow_cold, fast_hot                         about 2
layout_rules  none                                             about 2
============= ================================================ ===================

The memory figure is the CPU time of ``signoff sim`` runs at each corner,
eight transient runs of four front ends and comparators each.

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

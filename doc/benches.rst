Testbenches
===========

Every testbench is a plain ngspice deck under ``benches/``. ``signoff run
signoff/plasar.toml`` runs each at the corners of its rows, with three
fixed-seed mismatch samples a corner where a row asks for them, and judges
the figures that the deck or its script prints. The logic's own testbench runs
in Icarus (``make logic-bench``).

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
track         track_err_lsb, hold_fall_err_lsb,         track, track_hold               slow_cold, fast_hot
              early_fall_err_lsb
latch_speed   t_decide_ns, wrong                        latch_decide, latch_wrong       every corner
logic         failures and unknown outputs              logic_bench                     none (Icarus)
boot_stress   device voltages, leg resistance           no row                          dev runs
offset        offset_lsb                                no row                          dev runs, 30 seeds at typ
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
power         typ                                              877
conv          typ                                              190
conv          typ, three samples                               186 to 188
conv          slow_hot, three samples                          168 to 170
conv          slow_cold, three samples                         172 to 184
conv          fast_hot, three samples                          166 to 168
conv          fast_cold, three samples                         178 to 185
track         slow_cold, fast_hot                              25, 24
leak          fast_hot                                         11
reset         every corner                                     2 to 4
settle        slow_cold                                        3
comp          every corner                                     1 to 2
latch_speed   every corner                                     1 to 2
============= ================================================ ===================

The power run sets the length of the whole sign-off run, because it starts
after the conversions and runs alone for most of its time. In a clean clone
``.ci/run`` took 19.5 minutes, of which the sign-off's rows took 1158 s.

OpenROAD flow of the SAR logic
==============================

``rtl/sar_ctrl.sv`` goes through the stock OpenROAD flow scripts (ORFS) on the
ihp-sg13g2 platform, from synthesis to a routed and filled layout of kit
standard cells. The flow is unchanged. Everything Plasar adds lives in
``flow/``: the design configuration ``config.mk``, the constraints
``constraint.sdc``, three small ORFS hooks, a timing script and ``run.sh``. The block is small (47
flops), so the whole run takes less than two minutes on two threads.

Running it
----------

::

    flow/run.sh && python3 scripts/flow_report.py build/flow

``run.sh`` empties ``build/flow`` and runs ORFS there with WORK_HOME set to it,
so nothing is written under ``$FLOW_HOME``. It then times the final layout once
for each corner in a session of its own (``flow/final_timing.tcl``) and writes
one summary line per corner to ``6_slack_slow.rpt`` and ``6_slack_fast.rpt``
in the reports folder. It exits non-zero when any stage or timing session
fails. The ORFS log is ``build/flow/flow.log`` and the wall time is written to
``build/flow/wall_time.txt``.

``scripts/flow_report.py`` reads those summaries and the detailed router's log
and prints the three figures of the sign-off rows flow_setup, flow_hold and
flow_route.

=================== ==========================================================
Figure              Source
=================== ==========================================================
setup_slack_ns      worst setup slack of the slow and fast summaries
hold_slack_ns       worst hold slack of the slow and fast summaries
route_violations    last violation count of the detailed router, which must
                    agree with its DRC report
=================== ==========================================================

A missing or unreadable file, a corner that times no path, or a router log
that stops before the end of detailed routing makes the script fail.

Constraints
-----------

CLK is a 62.5 ns clock (16 MHz) with 0.2 ns of setup and 0.05 ns of hold
uncertainty. Every delay is derated by 5 % both ways (0.95 early, 1.05 late),
and the two corners are the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty.

=============== ============= ======== ======== ============================================
Port            CLK edge      min      max      Reason
=============== ============= ======== ======== ============================================
CMP (in)        falling       4 ns     20 ns    the latch decides while CLK is low
RST_N (in)      falling       0 ns     10 ns    the reset is released on a falling edge
other outputs   falling       0 ns     30 ns    the DAC needs 30 ns to settle before CLKC rises
CLKC (out)      both          0 ns     1 ns     delay from the CLK port, see below
=============== ============= ======== ======== ============================================

The output delays are the time that the outside needs before the edge, so an
output must be ready 30 ns before the falling edge. The CLKC row is not an
output delay but a bound on the delay from the CLK port to the CLKC port.

Port budgets count from the mean clock arrival at the registers
(``at_mean_arrival`` from the sign-off tool's SDC helpers). Before the clock
tree is built that is the clock itself, so the SDC is read again after clock
tree synthesis, and timing repair runs only then (``flow/post_cts.tcl``).

The comparator's latch is clocked by CLKC, which rises with the falling edge of
CLK. Its slowest decision at 0.42 mV was 17.6 ns (latch_decide row of the
sign-off run, slow_hot, schematic), so CMP is budgeted at 20 ns after the
falling edge. That leaves 11.25 ns for the logic up to the rising edge, which
is easy.

The outputs are the tight paths. The settle row allows the DAC 30 ns from a
driver edge to CLKC, and CLKC rises half a period after the rising edge that
launches the drivers, so PG and NG get 31.25 - 30 = 1.25 ns after the rising
edge, including the clock-to-output delay and the output buffer. The same
budget is applied to every data output. This is why each PG and NG output comes
from a register of its own, with at most one gate between the register and the
output buffer (``doc/logic.rst``).

CLKC is formed by one gate (``deciding & ~CLK``). The SDC finds this gate from
the CLKC port back through any buffers and puts a combinational generated
clock on its output, with the gate as master. Without it OpenSTA traces the
clock's late latency through the enable's register.

The enable (deciding) changes just after CLK rises, and it must be steady while
CLK is low, or CLKC glitches. That is a clock-gating check with 0.5 ns setup
and 0.1 ns hold. OpenSTA infers gating checks only on a gate whose clock reaches
a register, and CLKC only leaves the block, so ``set_clock_gating_check`` would
check nothing here. We state the same check as two data checks from the gate's
clock pin to its enable pin. A data check is zero-cycle by default, so a
multicycle of 1 (setup) and -1 (hold) puts the setup at the falling edge after
the launch and the hold at the launching rising edge. The SDC picks the edges
from the sense of the gate, so it also holds if synthesis maps the gate
differently.

CLKC is not data. It is the comparator's clock, made from the same CLK edges
that launch the data, so a hold check of CLKC against the falling edge at the
registers only compares two copies of one edge. What CLKC really needs is a
short insertion delay. The latch takes up to 17.6 ns to decide, and CMP has to
reach the registers 20 ns after the falling edge, so the CLKC gate, its output
buffer, the kit buffer in sar_io and the way back of CMP share 2.4 ns. The SDC
gives the block 1 ns of that. It sets a max delay of 1 ns and a min delay of
0 ns from clock CLKC to the CLKC port, which times CLKC from the CLK port
through the clock tree and the gate. An output delay of 0 against CLK keeps
the port clocked, so check_setup finds no unconstrained endpoint. The clock
uncertainty still applies, so CLKC must in fact arrive within 0.8 ns at setup
and no earlier than 0.05 ns at hold. Both edges of CLKC are bounded, so the
decision window is the low phase of CLK, moved by at most 1 ns.

The drivers' budget counts from the falling edge at the registers, and CLKC
leaves on a branch of the clock tree with fewer buffers, so CLKC can rise a
little before that edge and take the difference from the DAC's 30 ns. In the
run below the two are within 0.1 ns at both corners, and the settle bench
needs 17.9 ns of the 30 ns at slow_cold (clean-clone CI run of commit
1268fdc, downward MSB step, extracted array).

RST_N is released on a falling edge, which is the active edge of the two
falling-edge registers (sample_done and msb_release). Their recovery and
removal checks therefore cannot be met, and they are declared false. This is
safe because both registers have D = 0 until the first rising edge after the
release (``active`` is still low), which equals their reset value.

Flow settings
-------------

=========================== ============================ ==================================================
Setting                     Value                        Reason
=========================== ============================ ==================================================
CORNERS                     slow fast                    the stock flow repairs only one corner otherwise
HOLD_SLACK_MARGIN           0.1 ns                       hold repair with some margin
SKIP_CTS_REPAIR_TIMING      1                            repair waits for the port budgets of the built tree
CTS_CLUSTER_SIZE            8                            Liberty's fanout limit of 8 holds on the clock tree
CTS_BUF_DISTANCE            100 um                       the tree's root needs it as well
MAKE_TRACKS                 0.48 um (x), 0.42 um (y)     Metal1 to Metal5 tracks on the cells' grid
FASTROUTE_TCL               layer adjustment 0.3         together with the tracks, a third of the routing time
FILL_CELLS                  fill_1, fill_2               no decap cells
ABC_CLOCK_PERIOD_IN_PS      1250                         ABC maps for the output budget, not the period
CORE_UTILIZATION            50 %                         short wires on the output paths
NUM_CORES                   2                            shared machine
=========================== ============================ ==================================================

The first eight rows follow the ihp-sg13g2 and general notes of the sign-off
tool's guide to closing with a stock flow (``signoff help closing``).

With both corners in one session, OpenSTA mixes their latencies on the
generated clock CLKC. In an earlier run of this flow at 30 % core utilization,
the CLKC hold slack at slow was -0.19 ns with both corners loaded and -0.02 ns
with the slow corner alone. This is why ``run.sh`` times each corner in a
session of its own, as sign-off does.

Results
-------

From the run ``flow/run.sh`` on the routed layout with OpenRCX parasitics
(ORFS with OpenROAD 26Q2), with the registered driver outputs of
``rtl/sar_ctrl.sv`` and the CLKC bound above.

=============================== ===================== =========================================
Figure                          Result                Where
=============================== ===================== =========================================
setup slack                     0.317 ns              slow, CLKC max bound (0.598 ns at fast)
hold slack                      0.131 ns              fast, CLKC min bound (0.379 ns at slow)
route violations                0
cells (without fillers)         296                   47 of them flops
cell area                       4643 um2              59 % of the core
die                             126.4 x 126.4 um
wall time                       100 s                 two threads, timing sessions included
=============================== ===================== =========================================

Next to the CLKC bound, the tightest setup paths at slow are SMP (0.33 ns)
and PG9 (0.35 ns). PG9 now takes 0.61 ns from the register's clock pin to the
port (flop, NAND gate with the MSB release, output buffer) and arrives at
1.16 ns against 1.50 ns. In the previous run of this flow, with PG and NG
decoded from code, msb_driving, msb_release and active, the worst output
(msb_driving to NG8) took 1.03 ns and missed by 0.082 ns, and CLKC missed its
old hold check against the falling edge by 0.048 ns at fast. The tightest
hold paths at fast, after CLKC, are register to register and SMP, at 0.15 ns. Every slack is met without a change to the
flow settings, and neither corner reports a slew, capacitance or fanout
violation or an unconstrained endpoint.

Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
and a second reading of the plan raised three more cases (S1 to S3). After the
first cut, the plan for the layout, model and flow had a second round (L1 to
L5). The signed-off converter had a third round (M1 to M7) and the revised
plan a fourth (N1 to N7), and in issue 11 the revised comparator was read by
a helper with no part in its design, by reading, hand calculation and dev
decks of its own (P1 to P5). Each finding below has its failing case, its severity, what we changed,
and the test or run that now covers it. Figures are from the schematic unless
they name the extracted array, with the run named.
Where nothing covers a finding yet, the table says so, and the item is on the
pending list (``signoff/pending``).

Findings and coverage
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 30 31

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - VCM at 0.35 V left VTOP near 0 V through the bit-9 trial at the top of
       the range, with the off VTOP switch at VGS = 0 leaking at fast_hot.
     - blocker
     - VCM = 0.45 V. The VTOP switch is 4 um at minimum L with a boosted gate,
       so its width is set by leakage, not by gate drive.
     - Project row ``leak`` at fast_hot: 0.183 LSB lost in the first trial
       (VTOP at 21.5 mV) (clean-clone CI run of commit 1268fdc). ``conv`` at fast_hot with 958.5 LSB,
       three samples.
   * - R2
     - The VTOP switch's charge injection moved with corner and was not
       cancelled, so the agreement row and conv_typ failed.
     - serious
     - Replica hold node VH on the preamp's INN, reset by a scaled copy of the
       VTOP switch on the same gate.
     - Project row ``reset_pedestal`` at every corner: pedestal after the
       replica within 0.074 LSB (2.5 LSB without it at typ), with the
       replica trimmed for the sampled input's offset. Row ``model_agree``
       at every corner: 0.177 LSB at most.
   * - R3
     - INN on the live VCM pin drew gate charge through 1 kohm after large DAC
       steps, and VCM's droop at sampling differed from its value at the
       decisions.
     - serious
     - VH as in R2: both comparator inputs float on capacitors charged at the
       same instant.
     - ``conv`` with full-scale steps both ways (step_err_lsb). The 767 to
       768 transition after the bit-9 trial is searched at every corner by
       ``make carry-trace`` with the other carries of bits 9 to 6, which has
       not run on every corner yet.
   * - R4
     - Coupling from VTOP to VX adds to Cs and moves every 16-code carry.
     - blocker
     - LSB bank and Cs as one block at a side of the core, Cs trimmed to the
       extracted target, unit raised to 7.0 um.
     - The array is drawn (``doc/layout.rst``) and the extraction report
       prints C_TX: 0.73 fF, with Cs trimmed so that Cs + C_TX = C_L/15
       (project row ``bridge_trim``, 0.037 fF at typ). The couplings from
       VTOP to B3..B0 are below 0.1 aF. The model and its C_TX test are not
       built yet.
   * - R5
     - Only the preamp's offset was budgeted, and a fast latch pair added about
       1.75 LSB of sigma.
     - serious
     - Offset budget of 0.5 LSB for preamp plus latch over A. Latch pair of
       6 um2, regenerative devices at L = 0.5 um.
     - ``offset`` deck, 30 seeds at typ: sigma 0.89 LSB, so the budget is
       still missed (see ``doc/notes.rst``). ``conv_corners`` with three
       samples a corner.
   * - R6
     - Logic and IP had no reset, so Icarus saw X and the kit cells could leave
       a driver crowbarred.
     - serious
     - RST_N on sar_ctrl and the IP. In reset SMP and CLKC are low, RST is
       high (top plates and VH at VCM), every driver is at VREFN, DOUT and EOC
       are 0. Release starts a precharge cycle with RST low, which charges
       the reset switches' gate booster before the first sample (see
       ``doc/notes.rst``).
     - ``make logic-bench`` (reset at start and mid-conversion, no unknown
       output): 0 failures. Project row ``conv_first``, the first conversion
       after reset against the second of the same input, at every corner
       with three samples: 0 codes in every run.
   * - R7
     - Tracking was budgeted block by block, so a 0.84 V step missed by about
       1 LSB at slow_cold.
     - serious
     - Loop budget, now including VCM's 1 kohm (S1). Unjudged first conversion,
       judged inputs rising in steps of about 128 LSB.
     - Project row ``track`` at slow_cold and fast_hot: -0.066 LSB for the
       rising 0.84 V step at slow_cold, 0.042 LSB falling.
   * - R8
     - ``.noise`` of a clocked StrongARM shows nothing, and inoise_total grew
       with the sweep's end.
     - serious
     - Figure from the preamp's output noise over its gain with VTOP at VCM,
       plus the latch pair at its evaluation bias, both estimates.
     - ``comp`` bench at every corner prints the figure for sweeps ending at
       1 GHz and 10 GHz: 0.213 and 0.221 LSB at fast_hot. Project row
       ``noise_band`` holds the difference within 10 %: 3.9 % at fast_hot.
   * - R9
     - The bootswitch legs cannot keep every terminal pair within VDD + 0.1 V.
     - serious
     - Steady-state bound on VGS, VGD and VDS, gate to bulk exempt while on,
       time above it recorded.
     - Project row ``boot_stress`` at fast_cold, now with dac_reset's booster
       and switches: 0.081 V of margin (1.339 V of 1.42 V), 0 ns above the
       bound on the legs with every plate at one level (with the plates at a
       code the smaller legs exceed it briefly on the turn-on edge), 0.09 to
       0.12 ns on the cores' turn-on edges (clean-clone CI run of commit
       6cc616c).
   * - R10
     - Cs of 6.713 um was off the 5 nm grid.
     - minor
     - Cs of 7.230 um for the 7.0 um unit.
     - DRC of the drawn array in ``signoff/dac_array.toml``: 0 markers, with
       Cs now at 7.345 um on the grid.
   * - R11
     - The eighth DC input lay above 15 VREF/16.
     - minor
     - Inputs inside VREF/16 to 15 VREF/16, now with varied low bits (S2).
     - ``tests/test_measures.py``: an input of 1000.5 LSB is refused.
   * - R12
     - B3..B0 never returned to VREFN, so VX fell below VSS when RST closed.
     - minor
     - B3..B0 to VREFN at the rising edge of cycle 14.
     - ``conv`` prints the lowest VX: 0.26 V at typ.
   * - R13
     - The power figure left out the logic.
     - minor
     - The power bench runs the synthesised logic as sg13g2 cells at
       transistor level (``make cells``).
     - ``power`` at typ: 52.6 uA, of which the logic and its clock draw about
       18 uA.
   * - S1
     - The tracking loop left out VCM's 1 kohm, so a full-scale step missed by
       over 1 LSB at slow_cold while the DC rows, rising by 128 LSB, passed.
     - serious
     - Confirmed, and worse than stated: with the gate on RST the VTOP switch
       left -141 LSB at slow_cold. The reset switches now have a boosted gate
       (VCM + VDD).
     - Project row ``track`` (above). ``conv`` judges a falling and a rising
       893 LSB step at every corner (project row ``conv_step``): at most
       1 LSB in the full ``signoff run`` of issue 11 (2 LSB at fast_hot in
       sample 1 before it, review finding M1).
   * - S2
     - The eight DC inputs had bits 5 to 0 all equal, so swapped low bits
       between logic and drivers went unseen.
     - minor
     - Inputs 65.5, 194.5, 324.5, 456.5, 582.5, 713.5, 845.5 and 958.5 LSB.
     - ``conv`` at every corner.
   * - S3
     - An input that falls after the sampling instant but before SMP opens
       pulls the floating VTOP negative and loses charge.
     - serious
     - VIN may fall by at most 0.3 V from the sampling instant until SMP is
       low (falling edge of cycle 2), an interface rule in the README (L4).
     - Project row ``track_hold`` at slow_cold and fast_hot: a fall 2 ns after
       SMP opens costs below 0.001 LSB. The same bench prints a fall while SMP
       is still high, which costs 69 LSB at slow_cold and 83 LSB at fast_hot.
   * - L1
     - DNL taken from the model's noisy ramp scatters by about 0.19 LSB, so
       the fixed-seed yield row fails about one run in five.
     - serious
     - DNL, INL and missing codes from noise-free transition levels. Noise
       and kT/C enter SNDR alone.
     - ``model`` bench at slow_hot (``signoff sim``, extracted array): DNL
       and INL of 500 instances from the noise-free transition levels, worst
       DNL 0.589 LSB. ``test_noise_stays_out_of_dnl`` in
       ``tests/test_model.py`` runs 20 instances of an ideal array with the
       comparator noise on and keeps their DNL within 0.02 LSB of zero.
   * - L2
     - Each coupling held on its own let the sum move the mid-scale carry by
       0.3 LSB or more, and C_TX below 0.3 fF was out of reach.
     - serious
     - One limit on the array: systematic DNL at the mid-scale and 16-code
       carries at most 0.1 LSB. Identical pitch cell, no trunk under
       TopMetal1, Cs trimmed to C_L/15.
     - Row ``array_dnl`` of ``signoff/dac_array.toml`` on the extracted
       array, over all 63 carries: 0.0072 LSB at typ, 0.046 LSB at
       slow_cold and 0.042 LSB at fast_hot. The edge units were given stubs
       so that every MSB unit carries the same coupling to VTOP within 5 aF
       (``doc/layout.rst``).
   * - L3
     - The agreement search and the second configuration take CI to 30 to
       34 minutes.
     - minor
     - The judged conversion stops after bit 9, and the search brackets the
       model's value.
     - ``agree`` bench at every corner: 10 points of about 1.6 us of
       simulated time each, three at once, 245 to 293 s of CPU and 222 to
       260 s of wall time a corner in the clean-clone CI run, which took
       30.4 minutes in all. The array's own configuration takes about 10 s
       of CPU time.
   * - L4
     - "VIN must hold until SMP falls" forbids the specification's sine.
     - minor
     - A bound: VIN may fall by at most 0.3 V between RST falling and SMP
       falling.
     - Project row ``track_bound`` at slow_cold and fast_hot: -0.0006 and
       -0.041 LSB, with VTOP at 0.17 V at its lowest.
   * - L5
     - VTOP dipped to -0.134 V at the first trial, which turned the off VTOP
       switch on.
     - minor
     - Traced to the B9 PMOS losing the race against the falling plates at
       cycle 3. It is now three times the usual ratio to its NMOS.
     - ``conv`` prints vtop_held_min: 0.039 V at typ on the extracted array.
       The leak row keeps its steady case at fast_hot.
   * - M1
     - conv_corners and conv_step read 2 of 2 LSB at fast_hot in mismatch
       sample 1. The offset sigma (0.89 LSB at typ) was judged by no row and
       never run at another corner, and three documents said these rows
       stay within 1 LSB.
     - serious
     - Project row ``offset``: sigma of the offset deck with dac_reset over
       seeds 1 to 30 at typ, slow_cold and fast_hot, at most 0.5 LSB,
       designed to 0.38 LSB. A two-stage preamp with output offset storage,
       CH at 5.0 pF (``doc/comparator.rst``, ``doc/notes.rst`` attempts 8 to
       13). The documents are corrected from the new run.
     - Row ``offset``: 0.158 LSB at typ, 0.122 at slow_cold and 0.311 at fast_hot, 30 seeds each (clean-clone CI run of commit 1268fdc). conv_corners and conv_step: at most 1 LSB in every sample at every corner in the same run.
   * - M2
     - The comparator remembered the trial before: at slow_hot the 255 to
       256 carry came about 2 LSB early, codes 254 and 255 were missing, and
       the model predicted under 0.05 LSB.
     - blocker
     - B8 to B6 driver PMOS at B9's ratio, an equaliser on the first
       stage's outputs after each decision, the CLKC pulse of cycle 2, the
       second stage's clamp and the RST-start equaliser (P1, P3). The
       memory deck's shifts enter the model, and the model takes its
       nominal offset from the same deck's small trials.
     - Row ``memory`` at every corner (0.1 LSB): 0.0625 LSB at most (slow_cold) (clean-clone CI run of commit 1268fdc). Rows
       ``carry_256`` and ``carry_384`` at slow_hot and slow_cold
       (0.15 LSB): 0.031 LSB at most in the same run. ``make carry-trace`` (``doc/model.rst``).
   * - M3
     - At 1.08 V VX reached 1.22 V with its switch's gate at VSS, against the
       VDD + 0.1 V bound, and boot_stress never raised the LSB bank.
     - serious
     - The VX switch is two NMOS in series, the one on VX with its gate
       returned to VCM when off (``doc/front_end.rst``). boot_stress gains a
       case with the LSB bank high and runs at slow_cold and fast_cold.
     - Row ``boot_stress`` at slow_cold and fast_cold: 0.083 V at both (``signoff sim`` of the row after the deck's ``.ic`` fix; in the full run the slow_cold case stopped in its operating point, ``doc/notes.rst``).
   * - M4
     - The crossings on record predated the replica trim, and sample_offset
       was held to 0.5 LSB there.
     - serious
     - ``make crossings`` rerun on the released netlists with the sign-off
       limits (sample_offset at 0.3 LSB).
     - ``doc/crossings.rst``, fourth run: every row met with the sign-off limits on the drawn array but ``memory`` at slow_cold_hv, 0.125 LSB, which stays a row there and is on the pending list (``crossings_memory``).
   * - M5
     - The reset, sample_offset, leak and track benches loaded VTOP and VH
       with an ideal tail and 50 kohm resistors, and settle had 20 fF for the
       latch and watched VTOP alone.
     - serious
     - Every one of them carries the real preamp and latch
       (``doc/benches.rst``); settle gains the step pair of N3 and takes the
       later of VTOP and VTOP - VH; the replica is trimmed again (3.8 um with
       CH at 5.0 pF).
     - Rows ``reset_pedestal``, ``sample_offset``, ``leak``, ``track`` and
       ``settle``: -0.147 LSB (fast_hot), -0.153 LSB (fast_hot), 0.183 LSB (fast_hot), -0.186 LSB (slow_cold) and 17.9 ns (slow_cold) (clean-clone CI run of commit 1268fdc).
   * - M6
     - The model's offset sigma was a typed 0.89 LSB from a typ run.
     - minor
     - The model bench runs the offset deck with seeds 1 to 12 at its own
       corner (``doc/model.rst``).
     - Model bench at slow_hot: 0.134 LSB over seeds 1 to 12, median SNDR 59.63 dB (clean-clone CI run of commit 1268fdc).
   * - M7
     - VX had no wire load in plasar_core; latch_decide's 0.42 mV was called
       about half an LSB; R3's 767 to 768 search was never built.
     - minor
     - 3 fF on VX in ``plasar_core``, read by the model; the row's words say
       0.5 to 0.6 LSB (0.60 at slow_hot); the 767 to 768 carry is a row of
       the carry trace.
     - ``tests/test_model.py`` (the model reads the VX load);
       ``make carry-trace`` (``doc/model.rst``).
   * - N1
     - A 30-seed sigma scatters by 13 %, so a comparator at 0.46 LSB would
       fail the offset row in 23 % of fresh draws.
     - serious
     - Design target 0.38 LSB, row at 0.5 LSB.
     - Row ``offset``, as M1.
   * - N2
     - The bit-8 carries carry 0.127 LSB of mismatch sigma, so memory and
       residue must stay small and the carry agreement tight.
     - serious
     - Memory and residue together at most 0.1 LSB; carry agreement at
       0.15 LSB; the memory enters the model.
     - Rows ``memory``, ``carry_256``, ``carry_384``, ``dnl_yield``, as M2.
   * - N3
     - The settle bench never made the bit-8 decision after the bit-9 trial.
     - serious
     - A step pair (+512 then -256 LSB) with VTOP - VH at the bit-8 decision
       against a copy held at that code (``doc/benches.rst``).
     - Row ``settle`` at slow_cold: 17.9 ns against 30 ns (clean-clone CI run of commit 1268fdc).
   * - N4
     - Listing plasar_core as a cell would hide every child's layout; a
       whole conversion on the extracted macro takes about 30 minutes.
     - serious
     - The macro gets its own configuration once the front end is drawn.
     - Not built: no block but the array is drawn yet. On the pending list
       (``macro_configuration``).
   * - N5
     - CH on VCM's 1 kohm slows tracking; at a 0.8 kohm loop budget the track
       error would reach 0.44 LSB.
     - minor
     - The legs and the VTOP switch add at most about 0.55 kohm.
     - Row ``track`` at slow_cold and fast_hot: -0.186 LSB at slow_cold against 0.25 LSB (clean-clone CI run of commit 1268fdc).
   * - N6
     - The latch's slow_hot corner and the preamp's lowest gain (fast_hot)
       were outside the block configurations' corners.
     - minor
     - The project has no block configurations: latch_decide, latch_wrong
       and comp_noise run at every corner in ``signoff/plasar.toml``, and
       the comp deck prints the gain at every corner.
     - Rows ``latch_decide``, ``latch_wrong`` and ``comp_noise`` at every
       corner: 13.04 ns at slow_hot, no wrong decision, 0.176 LSB at fast_hot (gain 25.8 there) (clean-clone CI run of commit 1268fdc).
   * - N7
     - CI was 30.4 minutes with the power run last, and the plan adds about
       60 CPU minutes.
     - minor
     - Each new bench states its CPU time, and the offset search uses eight
       bisection steps. signoff sets the order of its runs, and no setting
       of the configuration starts the power run first.
     - ``doc/benches.rst``; the clean-clone CI run of issue 11: the offset row adds about 4,000 s of CPU and the memory deck in the agree bench about 1,300 s; ``power_first`` is on the pending list with its ``tool:`` reason.
   * - P1
     - The latch inputs float behind the storage caps; nine saturated
       decisions of one sign pulled them to -0.12 V at fast_hot, the storage
       switch leaked, and the next decisions moved by 0.18 and 0.23 LSB.
     - serious
     - An NMOS diode clamp (1/0.5 um) across the second stage's outputs.
     - The reviewer's dev deck: -1.3 and +1.8 mV, latch inputs above
       0.005 V. Row ``memory`` (one large trial); the long run of saturated
       decisions is in no project deck.
   * - P2
     - The equaliser undoes about 16 % of the first stage's stored offset
       (0.124 against 0.072 LSB without it at typ), and the noise figure's
       referral through the AC gain reads 15 to 20 % low (about 0.21 LSB at
       fast_hot with the present pair).
     - minor
     - None: the equaliser is what keeps the memory row, and the offset and
       noise rows keep their margin with the reviewer's figures.
     - Rows ``offset`` and ``comp_noise``; the referral is recorded in
       ``doc/comparator.rst``.
   * - P3
     - The sampling kick left the first stage in its clamp, and at slow_cold
       the stored offset had not settled by the end of RST: -0.128 LSB that
       depended on the last trial.
     - minor
     - An equaliser on the first stage at the start of RST (EQR, 28 to 43 ns).
     - The reviewer's kick deck: 0.05 LSB. Rows ``carry_256`` and
       ``carry_384``.
   * - P4
     - The preamp draws 54 uA with IBIAS against the plan's 30 uA, and the
       delay inverters add a few uA of crowbar current.
     - minor
     - None: the power row has a wide margin. The plan's budget is to be
       changed from outside the project (closing note of issue 11).
     - Row ``power``: 83.8 uA against 160 uA at typ (clean-clone CI run of commit 1268fdc).
   * - P5
     - The latch's title and tail comment still named the equaliser and the
       50 kohm outputs, and the plan's port list lacks the preamp's CLKC and
       RST.
     - minor
     - Comments corrected; the port list is for the plan's owners.
     - ``ip/latch.spice``; ``doc/comparator.rst`` (ports).
   * - T1
     - Only upward MSB steps were simulated; a full-scale input's downward
       trial put XM1 in triode, so VTOP settled in 57 ns at slow_cold.
     - blocker
     - Input pair 32/0.25 um; downward step pair in settle.
     - Row ``settle``: 17.9 ns (slow_cold).

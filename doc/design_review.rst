Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
and a second reading of the plan raised three more cases (S1 to S3). Each
finding below has its failing case, its severity, what we changed, and the test
or run that now covers it. Figures are from the schematic, with the run named.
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
     - Project row ``leak`` at fast_hot: 0.12 LSB lost in the first trial
       (VTOP at 37 mV). ``conv`` at fast_hot with 958.5 LSB, three samples.
   * - R2
     - The VTOP switch's charge injection moved with corner and was not
       cancelled, so the agreement row and conv_typ failed.
     - serious
     - Replica hold node VH on the preamp's INN, reset by a scaled copy of the
       VTOP switch on the same gate.
     - Project row ``reset_pedestal`` at every corner: pedestal after the
       replica within 0.03 LSB (2.5 LSB without it at typ). The agreement row
       is not built yet.
   * - R3
     - INN on the live VCM pin drew gate charge through 1 kohm after large DAC
       steps, and VCM's droop at sampling differed from its value at the
       decisions.
     - serious
     - VH as in R2: both comparator inputs float on capacitors charged at the
       same instant.
     - ``conv`` with full-scale steps both ways (step_err_lsb). The transition
       search at 767/768 after a large step is not built yet.
   * - R4
     - Coupling from VTOP to VX adds to Cs and moves every 16-code carry.
     - blocker
     - LSB bank and Cs as one block at a side of the core, Cs trimmed to the
       extracted target, unit raised to 7.0 um.
     - Not covered yet: the array is not drawn and the model is not built. The
       schematic carries an estimated 0.2 fF of C_TX.
   * - R5
     - Only the preamp's offset was budgeted, and a fast latch pair added about
       1.75 LSB of sigma.
     - serious
     - Offset budget of 0.5 LSB for preamp plus latch over A. Latch pair of
       6 um2, regenerative devices at L = 0.5 um.
     - ``offset`` deck, 30 seeds at typ: sigma 0.70 LSB, so the budget is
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
     - ``boot_stress`` at fast_cold: 1.34 V of 1.42 V, 0 ns above the bound on
       the legs, 0.08 to 0.11 ns on the core.
   * - R10
     - Cs of 6.713 um was off the 5 nm grid.
     - minor
     - Cs of 7.230 um for the 7.0 um unit.
     - ``ip/dac_array.spice`` (generated). DRC of the drawn array is not built
       yet.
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
       1 LSB.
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
     - VIN must hold from the sampling instant until SMP is low (falling edge
       of cycle 2). This is an interface rule in the README.
     - Project row ``track_hold`` at slow_cold and fast_hot: a fall 2 ns after
       SMP opens costs below 0.001 LSB. The same bench prints a fall while SMP
       is still high, which costs 69 LSB at slow_cold and 83 LSB at fast_hot.

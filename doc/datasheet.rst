Plasar datasheet
================

Plasar is a 10-bit, 1 MS/s single-ended SAR ADC for the telemetry channel of a
power-management chip on IHP SG13G2. It reads rail voltages and sensor outputs
from 0 to VREF = 0.9 V, so 1 LSB is 0.879 mV, and it runs from a 1.2 V supply
and a 16 MHz clock. The input is sampled on the bottom plates of an uneven
split-capacitor DAC of cap_cmim units (a 6-bit MSB bank and a 4-bit LSB bank
joined by a 16/15 Co bridge). A two-stage preamplifier with output offset
storage and a StrongARM latch compare the top plate with a replica hold node, and a small
SystemVerilog controller runs the binary search in 16 clock cycles. Offsets
and errors are untrimmed.

The DAC array is drawn (163.6 x 134.0 um, 81 units of 7.0 x 7.0 um inside a
dummy ring). Every testbench that contains the array simulates its extraction
by Magic, and the other blocks are schematics with junction areas and
estimated wire loads. Each figure below says whether it comes from the model,
the schematic or the extracted array.

Pins
----

The pins are those of ``plasar_core`` (``ip/plasar_core.spice``), in order.
The levels are the ones that the testbenches apply.

.. list-table::
   :header-rows: 1
   :widths: 14 8 34 44

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - in
     - 0 to 0.9 V, driven through 1 kohm
     - Analog input, sampled when RST falls at the rising edge of cycle 2
   * - VREFP
     - in
     - 0.9 V through 20 ohm
     - Upper DAC reference, which sets full scale
   * - VREFN
     - in
     - 0 V through 20 ohm
     - Lower DAC reference
   * - VCM
     - in
     - 0.45 V through 1 kohm
     - Reset level of the top plates VTOP and VX and of the hold node VH
   * - IBIAS
     - in
     - 10 uA sunk from the pin
     - Comparator bias. The pin is a diode-connected PMOS to VDD
   * - CLK
     - in
     - 0 to VDD, 16 MHz, 1 ns edges
     - Conversion clock, 16 cycles a conversion
   * - RST_N
     - in
     - 0 to VDD, released on a falling CLK edge
     - Asynchronous reset, active low
   * - DOUT9..DOUT0
     - out
     - 0 to VDD, kit buffer sg13g2_buf_1
     - Code of the last conversion, updated at the rising edge of cycle 13
   * - EOC
     - out
     - 0 to VDD, kit buffer sg13g2_buf_1
     - High for one cycle when DOUT is updated
   * - VDD
     - supply
     - 1.2 V (1.08 to 1.32 V)
     - Supply of the analog blocks, the logic and the buffers
   * - VSS
     - supply
     - 0 V
     - Ground

Operating conditions
--------------------

================================== ========= ========= ========= ========
Parameter                          Min       Typ       Max       Unit
================================== ========= ========= ========= ========
Supply VDD                         1.08      1.2       1.32      V
Temperature                        -40       27        125       C
VREFP                                        0.9                 V
VREFN                                        0                   V
VCM                                          0.45                V
IBIAS, sunk from the pin                     10                  uA
CLK frequency                                16                  MHz
Conversion rate                              1                   MS/s
Input VIN                          0                   0.9       V
Fall of VIN while SMP is high                          0.3       V
================================== ========= ========= ========= ========

VIN is sampled when RST falls at the rising edge of cycle 2, but the input
switch stays closed until SMP falls half a cycle later. **Between RST falling
and SMP falling, VIN may fall by at most 0.3 V.** A larger fall pulls the
floating top plate toward VSS until the off reset switch conducts. In run CI
(below, track testbench on the extracted array) a fall of 0.78 V at that
instant loses 74 LSB at slow_cold and 113 LSB at fast_hot, while a fall of
0.3 V costs at most -0.041 LSB (track_bound row, slow_cold). A -1 dBFS sine at
500 kHz moves about 39 mV in that half cycle. After SMP has fallen VIN is
free.

The sign-off corners pair process with supply and temperature as below. Every
corner uses VREF = 0.9 V.

=========== ======= ======= ======== ============================
Corner      Process VDD (V) Temp (C) Resistor, capacitor and HBT
=========== ======= ======= ======== ============================
typ         tt      1.2     27       typical
slow_hot    ss      1.08    125      wcs
slow_cold   ss      1.08    -40      wcs
fast_hot    ff      1.32    125      bcs
fast_cold   ff      1.32    -40      bcs
=========== ======= ======= ======== ============================

Timing
------

Cycle n starts at rising edge n of CLK, and a conversion takes 16 cycles of
62.5 ns. The input tracks for two cycles, and the code of a sample taken at
cycle 2 appears on DOUT at cycle 13.

========== ======= ==========================================================
Cycle      Edge    Action
========== ======= ==========================================================
reset      none    RST_N low: SMP and CLKC low, RST high, every DAC driver at
                   VREFN, DOUT and EOC at 0
release    rising  the first rising edge after release opens a precharge
                   cycle (cycle 15 of the map, RST low), which charges the
                   reset switches' gate booster
0, 1       rising  SMP and RST high: VIN tracks onto the MSB bank and CX, the
                   top plates and VH are held at VCM, the LSB drivers are at
                   VREFN
2          rising  RST low, which is the sampling instant
2          falling SMP low; CLKC high until cycle 3 rises, a decision
                   that is never read, whose end starts the preamp's
                   equaliser
3          rising  drivers on with the trial code 10 0000 0000
3 to 12    falling CLKC high, the comparator decides bit 9 down to bit 0
4 to 12    rising  the decided bit is kept (CMP low) or cleared (CMP high)
                   and the next trial bit is set
13         rising  bit 0 is stored, DOUT is updated and EOC is high for one
                   cycle
14         rising  B3..B0 to VREFN, so VX returns near VCM before RST closes
15         falling drivers of B9..B4 and BX off, half a cycle before the
                   next SMP
========== ======= ==========================================================

The first EOC after reset rises at the fifteenth rising edge after RST_N is
released. In dev runs of ``benches/logic_io.sp`` on the schematic, the delay
from a CLK edge to each output edge of the logic was 0.47 to 0.64 ns over typ,
slow_cold and fast_hot (``doc/logic.rst``).

.. image:: datasheet_timing.png

The diagram is an Icarus simulation of ``rtl/sar_ctrl.sv`` in
``tests/logic/tb_timing_diagram.sv``, the RTL with zero delays. The testbench
answers each decision as the comparator would for code 10 1100 1010 (714),
and the logic converts it to 714. For example, the trial at cycle 4 sets bit 8
(300 in hex), CMP goes high because bit 8 of 714 is 0, and the trial at
cycle 5 is 280 with bit 8 cleared. The B9..B0 row gives the bits driven to
VREFP in hex and is grey while the MSB drivers are off.

Results
-------

Each result names its run. The rows judged in CI come from run CI in the
table below (``signoff run`` on each configuration), whose figures
``README.md`` gives as well, the model's rows included. Where a row runs at
several corners, the result is the worst and the corner column names where
it occurred. In the source column, "extracted array" means the DAC array as
extracted from its layout with every other block as a schematic. Results that
come from another run name it where they are quoted.

=========== ========================================================================================
Run         What was run
=========== ========================================================================================
CI          The clean-clone CI run of commit 1268fdc (``.ci/run``, which runs ``make test``), the
            kit's corner models and three fixed-seed mismatch samples a corner where a row asks for
            them (500 model instances, seed 20261224). It took 47 minutes of wall time and
            318 minutes of user CPU.
=========== ========================================================================================

Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~

These are the specification's rows, as locked in ``signoff/plasar.limits.toml``.

.. list-table::
   :header-rows: 1
   :widths: 12 30 11 12 13 13 9

   * - Row
     - Condition
     - Limit
     - Result
     - Source
     - Corner
     - Run
   * - conv_typ
     - Largest \|code - ideal\| of eight DC inputs from VREF/16 to 15 VREF/16
     - at most 1 LSB
     - 0 LSB
     - extracted array
     - typ
     - CI
   * - conv_corners
     - The same eight inputs, three mismatch samples a corner
     - at most 2 LSB
     - 1 LSB
     - extracted array
     - every corner, at most 1 LSB in every sample
     - CI
   * - comp_noise
     - Comparator input-referred noise, rms, estimated from .noise
     - at most 0.25 LSB
     - 0.176 LSB
     - extracted array
     - every corner (fast_hot)
     - CI
   * - settle
     - MSB transition at the top plate settled to 0.5 LSB, the later of an
       upward step from an input of 0 V and a downward step from a
       full-scale input
     - at most 30 ns
     - 17.9 ns (downward step)
     - extracted array
     - slow_cold
     - CI
   * - power
     - Supply and reference current at 1 MS/s, logic as kit cells
     - at most 160 uA
     - 83.8 uA
     - extracted array
     - typ
     - CI
   * - dnl_yield
     - Share of 500 mismatch instances with \|DNL\| at most 0.6 LSB and no
       missing code
     - at least 99 %
     - 100 % (worst \|DNL\| 0.566 LSB)
     - model
     - slow_hot
     - CI
   * - sndr
     - Median SNDR of the 500 instances for a -1 dBFS sine
     - at least 57 dB
     - 59.63 dB
     - model
     - slow_hot
     - CI
   * - sndr_stretch
     - The same median SNDR, a stretch row that gates nothing
     - at least 59 dB
     - 59.63 dB
     - model
     - slow_hot
     - CI
   * - model_agree
     - Transition from code 511 to 512, model against transistors
     - at most 0.3 LSB
     - 0.010 LSB
     - model and extracted array
     - every corner (all five alike)
     - CI
   * - logic_bench
     - Failed checks and unknown outputs of the logic's self-checking
       testbench and reset test
     - 0
     - 0
     - RTL in Icarus
     - none
     - CI
   * - flow_setup
     - Worst setup slack of the logic, slow and fast Liberty with a 5 %
       derate
     - at least 0 ns
     - 0.294 ns
     - routed logic
     - slow, fast (slow)
     - CI
   * - flow_hold
     - Worst hold slack, as flow_setup
     - at least 0 ns
     - 0.103 ns
     - routed logic
     - slow, fast (fast)
     - CI
   * - flow_route
     - Violations left after detailed routing
     - 0
     - 0
     - routed logic
     - none
     - CI

The model (``doc/model.rst``) takes the capacitances of the extracted array at
slow_hot, the comparator's noise from the comp testbench, its offset sigma
from twelve seeds of the offset testbench, its nominal offset and memory from
the memory testbench, and the sampled input's offset from the sample_offset
testbench, all at the same corner. Its noise figures are estimates from
.noise. In run CI it gave a worst INL of 0.318 LSB over the 500 instances and
an ENOB of 9.78 bits for the median instance.

.. image:: datasheet_dnl_inl.png

DNL and INL against code of two of the 500 model instances at slow_hot (run
CI): the median instance by its largest \|DNL\| and the worst one. The
worst instance's widest code is 511 (DNL +0.57 LSB), just below the
mid-scale carry.

.. image:: datasheet_spectrum.png

Output spectrum of the instance with the median SNDR (run CI) for a
-1 dBFS sine at 488 kHz, 4096 samples. The floor is set by quantization and
the comparator's noise, which take 74 % and 21 % of the error variance.

.. image:: datasheet_current.png

Current drawn from VDD, VREFP and VCM at typ in run CI (extracted array,
logic as kit cells). The power row holds only the total, so the split is read
from the power run's own log. It gave 83.84 uA in all, of which 79.75 uA
come from VDD, 4.06 uA from VREFP and 0.04 uA from VCM. The two-stage preamp
draws about 54 uA of it with IBIAS (comp testbench at typ, run CI).

Rows of the DAC array
~~~~~~~~~~~~~~~~~~~~~

The drawn array has its own configuration, ``signoff/dac_array.toml``, run at
typ, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 12 30 11 12 13 13 9

   * - Row
     - Condition
     - Limit
     - Result
     - Source
     - Corner
     - Run
   * - drc
     - The kit's KLayout deck
     - 0
     - 0 markers
     - drawn layout
     - none
     - CI
   * - lvs
     - Magic and netgen against ``ip/dac_array.spice``
     - match
     - match
     - drawn layout
     - none
     - CI
   * - array_dnl
     - Systematic DNL at the mid-scale carry and every 16-code carry, no
       mismatch
     - at most 0.1 LSB
     - 0.046 LSB
     - extracted array
     - typ, slow_cold, fast_hot (slow_cold)
     - CI
   * - bridge_trim
     - Cs + C_TX - C_L/15
     - within 0.11 fF
     - 0.037 fF
     - extracted array
     - typ
     - CI
   * - layout_rules
     - LU.b and wide-line spacing, counted by the project's own script
     - 0
     - 0
     - drawn layout
     - none
     - CI

.. image:: datasheet_array.png

The drawn array, plotted by ``layout/plot_array.py`` from the GDS of
``make layout``. It shows the drawn layout, not an extraction.
``doc/layout.rst`` has a larger picture and the floorplan.

Rows of the design review
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/plasar.toml`` adds these rows for the findings of the design review
(``doc/design_review.rst``).

.. list-table::
   :header-rows: 1
   :widths: 12 30 11 12 13 13 9

   * - Row
     - Condition
     - Limit
     - Result
     - Source
     - Corner
     - Run
   * - conv_step
     - Largest \|code - ideal\| after 893 LSB steps down and up
     - at most 2 LSB
     - 1 LSB
     - extracted array
     - every corner, at most 1 LSB in every sample
     - CI
   * - conv_first
     - First conversion after reset against the second of the same input
     - 0 codes
     - 0 codes
     - extracted array
     - every corner, three samples
     - CI
   * - track
     - Sampling error after a 0.84 V rising or 0.78 V falling input step
     - within 0.25 LSB
     - -0.186 LSB
     - extracted array
     - slow_cold, fast_hot (slow_cold)
     - CI
   * - track_hold
     - VIN falls from 0.84 V to 0.06 V 2 ns after SMP falls
     - within 0.25 LSB
     - 0.003 LSB
     - extracted array
     - slow_cold, fast_hot (fast_hot)
     - CI
   * - track_bound
     - VIN falls by 0.3 V right after RST falls, while SMP is high
     - within 0.25 LSB
     - -0.041 LSB
     - extracted array
     - slow_cold, fast_hot (slow_cold)
     - CI
   * - noise_band
     - Noise figure for a .noise sweep to 10 GHz over the one to 1 GHz, less
       one
     - at most 10 %
     - 0.98 %
     - extracted array
     - every corner (fast_hot)
     - CI
   * - reset_pedestal
     - Pedestal left at the comparator after the replica
     - within 0.2 LSB
     - -0.147 LSB
     - extracted array
     - every corner (fast_hot)
     - CI
   * - leak
     - Charge lost through the off VTOP switch in the first trial
     - at most 0.25 LSB
     - 0.183 LSB
     - extracted array
     - fast_hot
     - CI
   * - boot_stress
     - VDD + 0.1 V less the largest steady device voltage of the bootswitch,
       dac_reset and the VX switch, with a case where the LSB bank is high
     - at least 0 V
     - 0.079 V
     - extracted array
     - slow_cold, fast_cold (slow_cold)
     - CI
   * - latch_decide
     - Decision time for 0.42 mV of either sign at the preamp input (0.5 to
       0.6 LSB at the converter input)
     - at most 20 ns
     - 13.04 ns
     - schematic
     - every corner (slow_hot)
     - CI
   * - latch_wrong
     - Wrong decisions at 0.42 mV
     - 0
     - 0
     - schematic
     - every corner
     - CI
   * - sample_offset
     - Input held on the top plate less the input, the systematic DC budget
     - within 0.3 LSB
     - -0.153 LSB
     - extracted array
     - every corner (fast_hot)
     - CI
   * - memory
     - Shift of the bit-8 decision threshold after a trial of +256 or
       -224 LSB against one of 4 LSB, at the converter input
     - at most 0.1 LSB
     - 0.063 LSB
     - extracted array
     - every corner (slow_cold)
     - CI
   * - carry_256
     - 255 to 256 carry, model against transistors
     - at most 0.15 LSB
     - 0.031 LSB
     - model and extracted array
     - slow_hot, slow_cold (slow_hot)
     - CI
   * - carry_384
     - 383 to 384 carry, model against transistors
     - at most 0.15 LSB
     - 0.031 LSB
     - model and extracted array
     - slow_hot, slow_cold (both)
     - CI
   * - offset
     - Sigma of the comparator's offset with dac_reset over seeds 1 to 30
       (design target 0.38 LSB)
     - at most 0.5 LSB
     - 0.311 LSB
     - extracted array
     - typ, slow_cold, fast_hot (fast_hot)
     - CI

Open items
----------

``signoff/pending`` lists every open item. Every row of the specification is
met, and run CI's verdict was SIGNOFF PASS. These items of the project's
own budgets and plan stay open:

* ``macro_configuration``: ``plasar_core`` gets its own configuration once
  the front end is drawn (review finding N4).
* ``power_first``: the plan asks the power run to start first in CI, and
  signoff has no setting for the order of its runs (a ``tool:`` item).
* ``crossings_memory``: at the crossing slow_cold_hv (ss, 1.32 V, -40 C, wcs
  passives) the memory row reads 0.125 LSB against 0.1 LSB
  (``doc/crossings.rst``, fourth run); at every sign-off corner it is met.
* Only the DAC array is drawn. The comparator, drivers, bootswitch and reset
  are schematics with estimated wire loads.

Changes from the MOM original
-----------------------------

Plasar's DAC is the uneven split-capacitor array of *Effects of capacitor
non-idealities in un-even split-capacitor SAR ADCs*. That study laid out a
10-bit array in a 65 nm digital process that offered only MOM capacitors
(Section I), extracted it, and compared the splits 4 x 6, 5 x 5 and 6 x 4
with the expression VDAC = VMSB + VLSB fed with the extracted capacitances
(Sections III and IV). We keep its split of m = 6 and l = 4, which follows
its advice to choose m at least l (Section IV), and its bridge of 16/15 Co
with CREF = Co (Section III). Our model writes the same VDAC as one network
of every extracted coupling (``doc/model.rst``). The rest changed as below.

.. list-table::
   :header-rows: 1
   :widths: 14 28 28 30

   * - Item
     - MOM original
     - Plasar
     - Why
   * - Capacitor
     - MOM, interdigitated fingers on Metal1 to Metal5 over a poly shield
       (Section II)
     - cap_cmim, Metal5 bottom plate and TopMetal1 top plate
     - SG13G2 has a MIM capacitor, and a vertical-flux capacitor depends far
       less on its surroundings than a lateral-flux MOM (Section II)
   * - Unit
     - C0 of about 0.25 pF in the 6 x 4 array (Section IV, Table II)
     - 7.0 x 7.0 um, 74.6 fF at typ
     - Sized from the kit's cap_cmim matching for the dnl_yield row
   * - Placement
     - MSBs of both banks at the edge of the array on purpose, to show the
       effect (Section IV)
     - No unit of C9 or C3 in the outermost row or column, MSB bank about a
       common centroid, a dummy ring on VSS
     - The study advises keeping the bank MSBs away from the edge
       (Section IV)
   * - Edge effects
     - Ceq of a cell falls by up to 2.8 % when neighbours come within
       2.5 um (Section II, Table I)
     - Edge stubs and shifted straps give every MSB unit the same coupling
       to VTOP within 1.2 aF
     - A unit beside a dummy carried 0.729 fF against 0.742 fF inside, which
       moved the mid-scale carry by 0.043 LSB
   * - Bridge
     - Four capacitors in series-parallel sharing their bottom plates, with
       the parasitic between the two top plates counted in Cs (Sections I
       and IV)
     - One cap_cmim of 7.345 x 7.345 um, trimmed so that Cs + C_TX = C_L/15
       on the extracted array
     - Nothing is calibrated, and the carries depend on the whole bridge
   * - Input sampling
     - Not treated, VDAC is taken at the end of the conversion (Section III)
     - Bottom plates of the MSB bank and one extra unit CX, with the LSB bank
       at VREFN
     - Sampling on the LSB bank as well would drive VX to VCM - 0.85 V at
       full scale
   * - Comparator reference
     - Not treated
     - Replica hold node VH, a 5.0 pF cap_cmim reset by a scaled copy of
       the VTOP switch
     - The top-plate reset leaves a pedestal of 1.5 to 2.7 LSB without it
       (reset testbench, run CI)

**Capacitor and edges.** The study's MOM cell lost up to 2.8 % of its
capacitance to its neighbours, and its parasitic to the substrate grew with
them (Section II). It concludes that the array's errors come far more from the
parasitics than from the imbalance between the capacitors (Sections IV and
V). The cap_cmim value is set by its area and a small perimeter term, so the
units themselves match. The wiring still couples to the plates, though. In
the first extraction an inner MSB unit carried 0.742 fF from its bottom plate
to VTOP and a corner unit 0.729 fF, because a dummy's plate sits on VSS. The
straps beside the ring and the fence now sit 40 nm closer, and a unit beside
a dummy gets a short TopMetal1 stub (``doc/layout.rst``).

**Unit size.** The study picked a large MOM so that random mismatch stays
below the layout errors, and notes that halving it raises the random error
from about 0.25 LSB to about 0.5 LSB (Section IV). Our unit is sized from the
kit's cap_cmim mismatch, a relative sigma of 1 % um over the square root of
the area, which is 0.143 % for a 7.0 um unit. In run CI the model gives 100 %
of 500 instances within 0.6 LSB of DNL at slow_hot, with the worst at
0.566 LSB.

**Placement.** The MSB bank C9 to C4 with CX is placed point-symmetric about
the centre of its region, so C9 to C5 share that centroid and C4 and CX lie
half a pitch from it. Pairs of units placed symmetrically about the centre
cancel a linear gradient, as in *Optimization of capacitor placement in a
DAC* (in Russian, Section II.B). The LSB bank, CREF and Cs form one block to
the right of a fence, a grounded TopMetal1 line over a column of dummies, so
that VTOP and VX never run side by side.

**Bridge trimmed to the extraction.** Plasar is not calibrated, so the bridge
must be right as drawn. Cs is one cap_cmim whose side is drawn so that Cs
plus every other coupling from VX to VTOP (C_TX) equals C_L/15, where C_L is
the extracted capacitance from VX to every net but VTOP. With 36.1 fF of
wiring on VX and 0.73 fF of C_TX the side is 7.345 um, against 7.230 um on the
schematic (``doc/capacitance.rst``). One 5 nm step of the side moves Cs by
about 0.11 fF, and the bridge is left 0.037 fF off at typ (run CI). The cap
corners move the MIM by 10 % while the extracted wiring stays, so the error
grows to 0.289 fF at slow_cold and -0.214 fF at fast_hot (``signoff sim`` of
the caps bench, ``doc/capacitance.rst``), and array_dnl stays within
0.046 LSB at every corner (run CI).

For comparison, the study's 6 x 4 array had Cp,MSB = 105.958 fF and
Cp,LSB = 70.974 fF on units of about 0.25 pF (Section IV, Table III). Our
extraction gives Cp,MSB = 93.76 fF and Cp,LSB = 36.06 fF (caps bench at typ,
run CI) on units of 74.6 fF.
Cp,MSB only scales the signal at the comparator, because the input is sampled
on the same capacitors, and Cp,LSB is taken into the bridge trim.

**Replica hold node.** A single-ended converter with its top plate reset to
VCM sees the reset switch's charge injection at the sampling instant. The
comparator's second input is therefore VH, reset to VCM by a copy of the VTOP
switch scaled to CH, on the same boosted gate and the same edge. The pedestal
then appears on both inputs. CH is close to VTOP's own capacitance, so the
replica starts at the VTOP switch's width of 4 um and is trimmed to 3.8 um.
Its remainder (-0.127 LSB at typ in run CI) offsets the input kick through
the 1 kohm source, and the sampled input's systematic offset stays within
0.16 LSB at every corner (sample_offset row, run CI).
The reset switches' gate is boosted to about VCM + VDD while RST is high,
which is why the logic spends a precharge cycle after reset
(``doc/front_end.rst``).

Plots
-----

``scripts/datasheet_plots.py`` wrote every PNG on this page from the outputs
of run CI, with the arguments of ``make datasheet``. It reads the model bench's
``model.json``, the run's ``values.csv`` with the power bench's log, and the
array's GDS, and runs the timing testbench in Icarus::

   python3 scripts/datasheet_plots.py \
       --model build/signoff/plasar/spec/model/slow_hot/model.json \
       --values build/signoff/plasar/spec/values.csv \
       --gds build/layout/dac_array.gds --out doc --work build/datasheet

Before it draws, the script checks the model's curves and spectrum against
the figures that the bench printed, and the supply currents against the
power row's total. It stops with a message and status 2, and writes no PNG,
when an input is missing or garbled, when these checks disagree, or when
Icarus is missing or the testbench does not convert its code.

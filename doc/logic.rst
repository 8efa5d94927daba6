SAR logic
=========

The SAR logic runs a whole conversion from CLK. ``rtl/sar_ctrl.sv`` counts
16 cycles per conversion, holds the trial code in a register with a one-hot
pointer to the bit under test, drives the DAC straight from registers, and
uses the falling edge of CLK where the cycle map needs a half-cycle step. In
ngspice it runs inside d_cosim as a library built by Verilator, and
``ip/sar_io.spice`` joins it to the analog blocks through XSPICE bridges and
kit buffer cells at transistor level, so the edges and the buffer current seen
by the analog blocks are real.

Cycle map
---------

Cycle n starts at rising edge n of CLK, and a conversion takes 16 cycles
(1 us at 16 MHz).

========== ======= ===========================================================
Cycle      Edge    Action
========== ======= ===========================================================
0          rising  SMP and RST high, drivers of B9..B4 and BX off, B3..B0 at VREFN
2          rising  RST low, which is the sampling instant
2          falling SMP low; CLKC high until cycle 3 rises, a decision never read
3          rising  drivers on with the trial code 10 0000 0000
3 to 12    falling CLKC high until the next rising edge, one decision each
4 to 12    rising  decided bit kept (CMP = 0) or cleared (CMP = 1), next trial bit set
13         rising  bit 0 kept or cleared, DOUT updated, EOC high for one cycle
14         rising  B3..B0 to VREFN
15         falling drivers of B9..B4 and BX off
========== ======= ===========================================================

Each bit drives its split-gate driver as follows.

=========== ==== ====
Bit state   PG   NG
=========== ==== ====
VREFP       0    0
VREFN       1    1
off         1    0
=========== ==== ====

BX sits at VREFN whenever the MSB drivers are on, so PG10 is always high. CLKC
is the low phase of CLK gated by a flop that changes right after the rising
edge, so it has no glitch.

The CLKC pulse of cycle 2 was added in issue 11. Its falling edge at cycle 3
starts the preamp's equaliser while the first trial is driven, so the bit-9
decision starts from a balanced first stage; without it the floating MSB
plates left VTOP about 30 LSB below VH before cycle 3 and the bit-9 decision
of the memory deck went the wrong way at four corners (``doc/comparator.rst``).
The SR latch keeps that decision on CMP until cycle 3's decision, and the
logic reads CMP only at the rising edges of cycles 4 to 13.

Driver outputs
--------------

PG and NG have 1.25 ns after the rising edge of CLK at the slow corner,
including the output buffer (``doc/flow.rst``). Each of them therefore comes
from a register that is loaded at the rising edge with its value for the new
cycle, followed by at most one gate. The code register holds the bits at
VREFP: it takes the next trial code and is cleared for every bit whose driver
is off, so it is zero for B3..B0 outside cycles 3 to 13 and for B9..B4 outside
cycles 3 to 15. nmos_off holds the bits of B9..B4 and BX whose NMOS is off,
which are the bits set in the code register and, while the MSB drivers are
off, all of them. The
falling-edge flop msb_release turns the MSB drivers off in the second half of
cycle 15 through the output gate itself.

=========== =================== ==================================
Output      Register            Gate in the kit cells
=========== =================== ==================================
PG10        none                tied high
PG9..PG4    code9..code4        NAND with msb_release inverted
PG3..PG0    code3..code0        inverter
NG10..NG4   nmos_off10..4       NOR with msb_release
NG3..NG0    code3..code0        the inverter of PG3..PG0
=========== =================== ==================================

nmos_off is set wherever the code register is, so PG = 0 with NG = 1 cannot
be produced by the logic. The registers hold the inverse of PG and NG, so every
flop still resets to zero and the gate after it gives the reset state. A flop
that resets to one would cost the same inverter, because the kit's only flop
with a set input is a scan flop that synthesis does not use.

The outputs were decoded from code, msb_driving, msb_release and active until
the OpenROAD flow showed them 0.08 ns late at the slow corner. An Icarus run of
the registered RTL beside the decoded one (commit b0d07d8) with random CMP and
seven reset pulses, each released on a falling edge, compared every output
0.1 ns before, at and 0.1 ns after each clock edge over 289 conversions. It
found no mismatch in 28117 samples.

Reset
-----

RST_N is asynchronous and active low. In reset SMP and CLKC are low, RST is
high, every PG and NG is high (all drivers at VREFN), and DOUT and EOC are 0.
Every flop resets to zero, and each output is its register inverted or
gated so that the all-zero state is this reset state.

The first rising edge after RST_N is released starts a precharge cycle, which
is cycle 15 of the map with a code of zero. RST falls, so the gate booster of
the reset switches is charged, every driver stays at VREFN for the first half
and the MSB drivers go off for the second half, as they do before every
sample. The next rising edge starts cycle 0. Without the precharge cycle the
first sample after reset was taken with an unboosted reset switch, which
cost up to 47 codes at slow_cold (see ``doc/notes.rst``).

d_cosim interface
-----------------

``rtl/sar_logic.sv`` wraps sar_ctrl with one input vector and one output vector,
because vlnggen lists ports in its own order. d_cosim maps the first node of a
bracketed list to the most significant bit of the vector.

========== ==================================
Vector     Bits, first node first
========== ==================================
IN[2:0]    CLK, RST_N, CMP
OUT[31]    SMP
OUT[30]    RST, inverted
OUT[29]    CLKC
OUT[28:18] PG10..PG0, inverted
OUT[17:11] NG10..NG4, inverted
OUT[10:1]  DOUT9..DOUT0
OUT[0]     EOC
========== ==================================

Two things about this vector are not obvious.

* The vlnggen shim tests each output bit with a shift of a 32-bit integer, so
  a vector wider than 32 bits returns wrong values above bit 31 (a 36-bit test
  vector read bit 35 as bit 3). We therefore leave NG3..NG0 out, since B3..B0
  never float and NG3..NG0 always equal PG3..PG0. sar_io takes NG3..NG0 from
  the PG bridges.
* d_cosim holds its outputs at zero until the first evaluation, which includes
  the operating point. RST, PG and NG leave the wrapper inverted and are
  inverted back by ``~`` on the d_cosim line, so the operating point sees the
  reset state (RST high, all drivers at VREFN) rather than all drivers at VREFP
  and open reset switches.

Bridges and buffers
-------------------

====================== ==========================================================
Element                Setting
====================== ==========================================================
adc_bridge             CLK, RST_N and CMP, one threshold at vdd/2 (0.54 to 0.66 V
                       over the corners), 50 ps rise and fall delay
d_cosim                300 ps output delay, about a kit flop's clock to output
dac_bridge             0 V to vdd, 100 ps rise and fall ramps
====================== ==========================================================

The adc_bridge reads its input only at the simulator's time points, so an edge
is seen at the first point past the threshold. A bench that cares about edge
timing to better than a nanosecond must limit the time step (logic_io uses
0.1 ns).

Every analog output then goes through a kit buffer, sized for its load. Each
output also carries 5 fF of estimated route (50 um of Metal2).

=============== ============== ==================================================
Output          Cell           Load
=============== ============== ==================================================
RST             sg13g2_buf_4   dac_reset's gate booster and its inverter
SMP             sg13g2_buf_2   one bootstrap core
CLKC            sg13g2_buf_2   StrongARM clock, a few um of gate
PG9, NG9        sg13g2_buf_4   B9 driver, up to about 10 um
PG8, NG8        sg13g2_buf_2   B8 driver, about 5 um
other PG, NG    sg13g2_buf_1   2.7 um and less
DOUT, EOC       sg13g2_buf_1   outside pins
=============== ============== ==================================================

Build and test
--------------

``make build/sar_logic.so`` (or ``make logic``) builds the d_cosim library from
the RTL with ``ngspice vlnggen``, which needs Verilator and g++ on PATH. The
objects stay in ``build/sar_logic_obj_dir``. vlnggen names the library after
its first ``.v`` argument, so the wrapper is copied to ``build/sar_logic.v``.
sar_io loads ``$ROOT/build/sar_logic.so``, and signoff replaces ``$ROOT`` in
the deck and in every file that it includes.

``make logic-bench`` runs the Icarus testbench ``tests/logic/tb_sar_ctrl.sv``
and prints one line, ``failures = N``, where N counts failed checks and samples
with an unknown output. The testbench models an ideal 10-bit DAC and a
comparator that sets CMP at each CLKC rise when the DAC is above the input held
at the RST falling edge. It converts every code at mid-step, the code edges
near 0, 511/512 and 1023, inputs beyond both ends and inputs with varied low
bits. At the middle of every half cycle it compares all outputs with the cycle
map, and every 0.5 ns it checks for unknown outputs, for PG = 0 with NG = 1 and
for MSB drivers that are not off while SMP is high. Reset is tested before the
first clock edge and during a decision, with EOC high and just after SMP falls,
and the first conversion after a reset must equal the next one.

``benches/logic_io.sp`` runs sar_io alone in ngspice. CMP follows a fixed
pattern that makes code 613 (10 0110 0101), and the deck prints both codes, the
delay from the CLK edge to each output edge of the cycle map, the average
buffer current and the number of mismatches between the sampled levels of SMP,
RST, CLKC, PG and NG and the cycle map at eight instants.

Results
-------

From ``benches/logic_io.sp`` on the schematic (dev runs with ``signoff sim``
at three corners, before the precharge cycle was added). The deck now releases
RST_N one cycle earlier so that cycle 0 keeps its time, and a run at typ with
the precharge cycle gave the same row.

=========== ===== ===== ========== =================== ==========
Corner      code1 code2 mismatches CLK to output (ns)  buffers (uA)
=========== ===== ===== ========== =================== ==========
typ         613   613   0          0.53 to 0.54        0.88
slow_cold   613   613   0          0.51 to 0.64        0.83
fast_hot    613   613   0          0.47 to 0.57        1.85
=========== ===== ===== ========== =================== ==========

The delays include up to one 0.1 ns time step of the input bridge. The buffer
current is well inside the 8 uA budget for the buffers between logic and
analog.

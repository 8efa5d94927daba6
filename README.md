# Plasar

Plasar is a 10-bit, 1 MS/s single-ended SAR ADC for the telemetry channel of a
power-management chip on IHP SG13G2. It runs from VDD = 1.2 V (1.08 to 1.32 V,
-40 to 125 C) and converts 0 to VREF = 0.9 V, so 1 LSB = 0.879 mV. The DAC is an
uneven split-capacitor array on cap_cmim units: a 6-bit MSB bank and a 4-bit
LSB bank joined by a bridge capacitor of 16/15 Co, with the input sampled on the
bottom plates of the MSB bank. The conversion control is SystemVerilog, run in
ngspice through d_cosim and Verilator, and every analog block is a hand-written
SPICE subcircuit on the kit's devices.

The DAC array is drawn (a gdstk script), clean in the kit's DRC and in LVS, and
every converter testbench simulates its extraction. The other blocks are
schematics with junction areas and estimated wire loads. A Python model
predicts linearity and SNDR over capacitor mismatch from the extraction and
agrees with the whole converter on transistors at every corner, and the
control logic goes through the kit's OpenROAD flow. The comparator is a
two-stage preamp with output offset storage before a StrongARM latch, and its
offset, its memory of the trial before and the model's carries are judged by
rows of their own. The items still open are listed in `signoff/pending`.
`doc/datasheet.rst` is the datasheet.

## Block diagram

```
            SMP                        VTOP (MSB top plates)
 VIN ──1k── bootswitch ─ B9..B4,BX ─┬─ dac_array ─┬─────────────► preamp ─► latch ─► CMP
            (7 legs)                │  (drawn,    │  Cs            ▲ INP         │
                                    │  extracted) │                │             │
                                    │  64 Co      │                │             │
 VREFP ─┬─ dac_drivers ─ B9..B0,BX ─┘  VX ─ 16 Co ┘                │ INN = VH    │
 VREFN ─┘   (11 split-gate inverters)                              │            CLKC
 VCM ─────── dac_reset (RST, boosted gate): VTOP, VX, VH to VCM ───┘             │
                                                                                 ▼
 CLK, RST_N ─► sar_ctrl (SystemVerilog, d_cosim) ─► SMP RST CLKC PG[10:0] NG[10:0], DOUT[9:0], EOC
```

VH is a replica of the top plate. A hold capacitor is reset to VCM by a scaled
copy of the VTOP switch on the same gate, so the reset pedestal appears on both
comparator inputs alike.

| file | block |
|---|---|
| `ip/dac_array.spice` | 81 cap_cmim units of 7 x 7 um, bridge of 7.345 x 7.345 um (written by `scripts/gen_dac_array.py`) |
| `layout/dac_array.py` | the array's layout, written as `build/layout/dac_array.gds` (`make layout`) |
| `ip/dac_drivers.spice` | split-gate inverters from each bottom plate to VREFP and VREFN |
| `ip/bootswitch.spice` | bootstrap core and seven NMOS legs |
| `ip/dac_reset.spice` | VTOP, VX and VH switches with their gate booster, hold capacitor CH |
| `ip/preamp.spice` | two PMOS stages with rppd loads and clamps, output offset storage, equalisers after each decision and at the start of RST |
| `ip/latch.spice` | StrongARM latch, SR latch and output buffer |
| `ip/sar_io.spice` | d_cosim instance of the logic, bridges and kit buffer cells |
| `ip/plasar_core.spice` | the converter |
| `rtl/sar_ctrl.sv` | conversion control |
| `model/` | the converter model and the agreement bench (`doc/model.rst`) |
| `flow/` | configuration, constraints and script of the OpenROAD flow (`doc/flow.rst`) |

The design is described in `doc/front_end.rst`, `doc/comparator.rst`,
`doc/logic.rst`, `doc/flow.rst`, `doc/model.rst` and `doc/layout.rst`, with
the testbenches in `doc/benches.rst`, the array's capacitances in
`doc/capacitance.rst` and the project's own layout rule script in
`doc/layout_rules.rst`. `doc/design_review.rst` keeps the findings of the
design review and their coverage, `doc/crossings.rst` the blocks' runs at the
crossings of the ranges, and `doc/notes.rst` the design failures met so far.

![The drawn DAC array](doc/dac_array.png)

## Interface

`plasar_core` has these ports, in order.

| port | direction | function |
|---|---|---|
| VIN | in | input, 0 to VREF, sampled on the rising edge of cycle 2 |
| VREFP, VREFN | in | DAC references, 0.9 V and 0 V |
| VCM | in | top-plate reset level, 0.45 V |
| IBIAS | in | comparator bias, 10 uA sunk from the pin |
| CLK | in | 16 MHz clock, 16 cycles a conversion |
| RST_N | in | asynchronous reset, active low |
| DOUT9..DOUT0 | out | code of the last conversion, updated at cycle 13 |
| EOC | out | high for one cycle when DOUT is updated |
| VDD, VSS | supply | 1.2 V |

RST_N is released on a falling edge of CLK. The first rising edge after release
opens a precharge cycle in which the reset switches' gate booster is charged,
and the next one starts cycle 0 of the first conversion. Its EOC rises at the
fifteenth rising edge after release (cycle 13).

VIN is sampled when RST falls at the rising edge of cycle 2, but the input legs
stay closed until SMP falls at the falling edge of the same cycle. **Between
RST falling and SMP falling, VIN may fall by at most 0.3 V.** The legs still
move the plates in that half cycle, and a larger fall pulls the floating top
plate toward VSS until the off reset switch conducts. In the clean-clone CI
run of commit 1268fdc (track bench, extracted array), a fall of 0.3 V right
after RST falls costs -0.041 LSB at slow_cold and -0.031 LSB at fast_hot
(track_bound row, VTOP stays above 0.16 V), while a fall of 0.78 V loses
74 LSB at slow_cold and 113 LSB at fast_hot (early_fall_err_lsb). A -1 dBFS
sine at 500 kHz moves about 39 mV in that window. After SMP has fallen VIN is
free, and a 0.78 V fall 2 ns later costs below 0.01 LSB (track_hold row).

The ports of `dac_reset` are `VTOP VX VH VCM RST VDD VSS`. VDD was added to
the plan's port list for the gate booster.

## Results

Every figure below comes from the clean-clone CI run of commit 1268fdc
(`.ci/run` in a clean clone, that is, `make test` with `signoff run` on each
configuration), with the kit's corner models and three
fixed-seed mismatch samples a corner where the row asks for them. The DAC array
is the extracted layout in every converter testbench, and the other blocks are
schematics. The corners are typ (1.2 V, 27 C), slow_hot and slow_cold
(1.08 V, 125 C and -40 C), and fast_hot and fast_cold (1.32 V, 125 C and
-40 C).

| row | limit | result | bench, where |
|---|---|---|---|
| conv_typ: largest error of eight mid-code inputs | 1 LSB | 0 LSB | conv, typ, extracted array |
| conv_corners: the same, every corner, mismatch | 2 LSB | 1 LSB | conv, at most 1 LSB in every sample, extracted array |
| comp_noise: comparator input-referred noise, estimated from .noise | 0.25 LSB | 0.176 LSB | comp, fast_hot, extracted array |
| settle: MSB transition at the top plate to 0.5 LSB, upward and downward | 30 ns | 17.9 ns | settle, slow_cold, downward step, extracted array |
| power: supply and reference current at 1 MS/s, logic as kit cells | 160 uA | 83.8 uA | power, typ, extracted array |
| dnl_yield: instances with DNL within 0.6 LSB, 500 instances | 99 % | 100 % | model, slow_hot, extracted array |
| sndr: median SNDR at -1 dBFS, 500 instances | 57 dB | 59.63 dB | model, slow_hot, extracted array |
| sndr_stretch: the same (stretch) | 59 dB | 59.63 dB | model, slow_hot, extracted array |
| model_agree: model against transistors at the 511 to 512 transition | 0.3 LSB | 0.010 LSB | agree, every corner, extracted array |
| logic_bench: failures and unknown outputs | 0 | 0 | logic (Icarus) |
| flow_setup: worst setup slack, slow and fast Liberty | 0 ns | 0.294 ns | flow, routed layout |
| flow_hold: worst hold slack, slow and fast Liberty | 0 ns | 0.103 ns | flow, routed layout |
| flow_route: violations after detailed routing | 0 | 0 | flow, routed layout |

The array has its own configuration, `signoff/dac_array.toml`, at typ,
slow_cold and fast_hot.

| row or check | limit | result | where |
|---|---|---|---|
| drc: the kit's KLayout deck | 0 | 0 markers | dac_array |
| lvs: Magic and netgen against ip/dac_array.spice | match | match | dac_array |
| array_dnl: systematic DNL at every 16-code carry, no mismatch | 0.1 LSB | 0.046 LSB | array_dnl, slow_cold, extracted |
| bridge_trim: Cs + C_TX - C_L/15 | 0.11 fF | 0.037 fF | caps, typ, extracted |
| layout_rules: LU.b and wide-line spacing, the project's own script | 0 | 0 | layout_rules |

The project adds rows for the findings of the design review.

| row | limit | result | bench, where |
|---|---|---|---|
| conv_step: error after 893 LSB steps both ways | 2 LSB | 1 LSB | conv, at most 1 LSB in every sample, extracted array |
| conv_first: first conversion after reset against the second | 0 codes | 0 codes | conv, every corner, extracted array |
| track: sampling error after a 0.84 V step | 0.25 LSB | -0.186 LSB | track, slow_cold, extracted array |
| track_hold: VIN falls 2 ns after SMP | 0.25 LSB | 0.003 LSB | track, fast_hot, extracted array |
| track_bound: VIN falls 0.3 V while SMP is high | 0.25 LSB | -0.041 LSB | track, slow_cold, extracted array |
| noise_band: noise figure with a 10 GHz sweep over a 1 GHz one, less one | 10 % | 0.98 % | comp, fast_hot, extracted array |
| reset_pedestal: pedestal left after the replica | 0.2 LSB | -0.147 LSB | reset, fast_hot, extracted array |
| leak: charge lost through the off VTOP switch in the first trial | 0.25 LSB | 0.183 LSB | leak, fast_hot, extracted array |
| boot_stress: margin to VDD + 0.1 V of the bootswitch, dac_reset and the VX switch, LSB bank high too | 0 V | 0.079 V | boot_stress, slow_cold, extracted array |
| latch_decide: decision time at 0.42 mV at the preamp input (0.5 to 0.6 LSB at the input) | 20 ns | 13.04 ns | latch_speed, slow_hot, schematic |
| latch_wrong: wrong decisions at 0.42 mV | 0 | 0 | latch_speed, every corner |
| sample_offset: held input less the input (systematic budget) | 0.3 LSB | -0.153 LSB | sample_offset, fast_hot, extracted array |
| memory: shift of the bit-8 threshold after a trial of +256 or -224 LSB | 0.1 LSB | 0.063 LSB | memory, slow_cold, extracted array |
| carry_256: model against transistors at the 255 to 256 carry | 0.15 LSB | 0.031 LSB | agree_256, slow_hot, extracted array |
| carry_384: model against transistors at the 383 to 384 carry | 0.15 LSB | 0.031 LSB | agree_384, slow_hot and slow_cold, extracted array |
| offset: sigma of the comparator's offset with dac_reset, 30 seeds (design target 0.38 LSB) | 0.5 LSB | 0.311 LSB | offset, fast_hot, extracted array |

The offset row gave 0.158 LSB at typ and 0.122 LSB at slow_cold. Every
conversion of conv_corners and conv_step, three mismatch samples at each
corner, is within 1 LSB.

## Use

The sign-off tool `signoff` is required. It runs the benches at the corners,
holds every figure to its limit and prints a verdict on its last line. Only
SIGNOFF PASS is signed off. A failing check listed in `signoff/pending` gives
SIGNOFF OPEN. The project's own items (keys without a colon) are printed but
judged by no check, so the clean-clone run gives SIGNOFF PASS on both
configurations with them still open. The machine must also have ngspice with the kit's OSDI models
under PDK_ROOT, Verilator, Icarus Verilog, Yosys and Python 3.

```
make conv       # the eight conversions at typical, printing codes and errors
make layout     # the DAC array's GDS under build/layout
make test       # the measurement scripts' tests, then signoff run on every configuration
make crossings  # the block testbenches at the crossings of the ranges, outside CI
make flow       # the SAR logic through the OpenROAD flow, printing its slacks
make datasheet  # the datasheet's plots from the last sign-off run (after make test)
make agree-trace  # the 64 to 65 transition at fast_hot against the model, outside CI
make carry-trace  # every carry of bits 9 to 6 at every corner against the model, outside CI (about 7 hours of CPU)
```

They build the logic and the layout from source first. `make test` installs
the Python packages that the scripts import (pytest, gdstk, numpy, scipy,
matplotlib, pillow and klayout) if one is missing, and `.ci/run` installs the rest of
what it uses before it calls `make test`.

## Open items

`signoff/pending` lists every row that is not met and every part that is not
built. `make test` prints it after the sign-off runs. Every row of the
specification and every row of the project is built and met. Three items of
the project's own stay open:

- `macro_configuration`: `plasar_core` gets its own configuration once the
  front end is drawn (review finding N4).
- `power_first`: the plan asks the power run to start first in CI, and
  signoff has no setting for the order of its runs (a `tool:` item).
- `crossings_memory`: at the crossing slow_cold_hv (ss, 1.32 V, -40 C, wcs
  passives) the memory row reads 0.125 LSB against 0.1 LSB (fourth
  crossings run, on commit 588d86b); at every sign-off corner it is met
  (0.063 LSB at most).

The crossings of the ranges (`make crossings`, outside CI) are recorded in
`doc/crossings.rst` with their one miss, and the carry trace (`make
carry-trace`, outside CI) in `doc/model.rst`.

Only the DAC array is drawn. The comparator, drivers, bootswitch and reset are
schematics with estimated wire loads, and their layout is the next step of the
plan, followed by the differential mode with top-plate sampling.

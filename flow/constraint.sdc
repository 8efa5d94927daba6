# sar_ctrl at 16 MHz
source /opt/signoff/sdc.tcl

# Clock
create_clock -name CLK -period 62.5 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# The gate that makes CLKC, found from the port back through any buffers,
# because its instance name follows synthesis.
proc clkc_gate {} {
  set net [get_nets CLKC]
  while 1 {
    set driver [get_pins -of_objects $net -filter "direction == output"]
    set cell [get_cells -of_objects $driver]
    set buffer 0
    foreach lib_cell [get_lib_cells -of_objects $cell] {
      set buffer [get_property $lib_cell is_buffer]
    }
    if {!$buffer} { return $cell }
    set net [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
  }
}
set clkc_gate [clkc_gate]

# CLKC is the low phase of CLK gated by the deciding register. Its clock is
# created on the gate's output and the gate is its master, because OpenSTA
# otherwise traces its latency through the enable's register.
set clkc_out [get_pins -of_objects $clkc_gate -filter "direction == output"]
create_generated_clock -name CLKC -combinational -invert -source [get_ports CLK] $clkc_out

# Gating check on the CLKC gate
# deciding changes just after CLK rises and must be steady while CLK is low,
# or CLKC glitches. OpenSTA infers a gating check only on a gate that clocks a
# register, and CLKC only leaves the block, so the check is stated as a data
# check from the gate's clock pin. A data check is a zero-cycle check, so the
# multicycle paths move its setup to the next falling edge and its hold to
# the launching rising edge.
foreach pin [get_pins -of_objects $clkc_gate -filter "direction == input"] {
  if {[sta::is_clock $pin]} { set gate_clock $pin } else { set gate_enable $pin }
}
set inverting [expr {[[get_timing_edges -from $gate_clock -to $clkc_out] sense] eq "negative_unate"}]
set opening [expr {$inverting ? "-fall_from" : "-rise_from"}]
set closing [expr {$inverting ? "-rise_from" : "-fall_from"}]
set_data_check $opening $gate_clock -to $gate_enable -setup 0.5
set_data_check $closing $gate_clock -to $gate_enable -hold 0.1
set_multicycle_path 1 -setup -to $clkc_gate
set_multicycle_path -1 -hold -to $clkc_gate

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The outputs drive kit buffers of up to sg13g2_buf_4 (3.5 fF) in the
# analog part, and the rest is wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {RST_N CMP}]
set_load 0.010 [all_outputs]

# Port budgets
set outside [at_mean_arrival CLK]

# CMP comes from the comparator's latch, which decides while CLK is low
set_input_delay {*}$outside -clock_fall -max 20 [get_ports CMP]
set_input_delay {*}$outside -clock_fall -min 4 [get_ports CMP]

# RST_N is released on a falling edge of CLK
set_input_delay {*}$outside -clock_fall -max 10 [get_ports RST_N]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports RST_N]

# The drivers must have switched 30 ns before CLKC rises, which the DAC
# needs to settle.
set data_outputs [get_ports {SMP RST PG[*] NG[*] DOUT[*] EOC}]
set_output_delay {*}$outside -clock_fall -max 30 $data_outputs
set_output_delay {*}$outside -clock_fall -min 0 $data_outputs

# CLKC is the latch's clock and leaves with the same edges that launch the
# data, so it is bounded by its delay from the CLK port rather than checked
# against them. At most 1 ns keeps the 17.6 ns decision and the buffers on CLKC
# and CMP inside the 20 ns of CMP, and the output delay of 0 only makes the port
# a clocked endpoint.
set_output_delay -clock CLK 0 [get_ports CLKC]
set_max_delay 1.0 -from [get_clocks CLKC] -to [get_ports CLKC]
set_min_delay 0 -from [get_clocks CLKC] -to [get_ports CLKC]

# RST_N is released on the active edge of the falling-edge registers, so
# their recovery and removal checks cannot be met. Their D input stays 0
# until the first rising edge after the release, so the release time does
# not matter to them.
set_false_path -from [get_ports RST_N] -to [get_cells {sample_done* msb_release*}]

// One conversion of sar_ctrl with a fixed comparator pattern, traced for the datasheet's timing diagram.

`timescale 1ns / 1ps

module tb_timing_diagram;

  localparam real PERIOD = 62.5;
  localparam logic [9:0] CODE = 10'b10_1100_1010;

  logic        CLK = 1'b0;
  logic        RST_N;
  logic        CMP = 1'b0;
  logic        SMP;
  logic        RST;
  logic        CLKC;
  logic [10:0] PG;
  logic [10:0] NG;
  logic [9:0]  DOUT;
  logic        EOC;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // Comparator
  // CMP high clears the bit under test, so pulse n answers the inverse of
  // bit 10 - n. The first pulse of a conversion, in cycle 2, is never read.
  // The latch resolves a few nanoseconds after CLKC rises and the SR latch
  // holds CMP until the next decision.
  int pulse = 0;

  always @(posedge CLKC) begin
    if (pulse > 0)
      #5 CMP = ~CODE[10 - pulse];
    pulse = (pulse + 1) % 11;
  end

  // Trace
  // One line a change, strobed at the end of the time step, so a line shows
  // the settled values. The reader keeps the last line of each instant.
  int trace;
  string trace_path;

  always @(CLK, RST_N, CMP, SMP, RST, CLKC, PG, NG, DOUT, EOC)
    if (trace)
      $fstrobe(trace, "%0.3f %b %b %b %b %b %b %b %b %b %b",
               $realtime, CLK, RST_N, CMP, SMP, RST, CLKC, PG, NG, DOUT, EOC);

  // Stimulus
  // RST_N falls from unknown after a zero delay, so the flops see an edge and
  // reset at once. It is released on the falling edge after three cycles, as
  // on the bench.
  initial begin
    #0 RST_N = 1'b0;
    if (!$value$plusargs("trace=%s", trace_path))
      trace_path = "tb_timing_diagram.txt";
    trace = $fopen(trace_path, "w");
    if (!trace) begin
      $display("error: cannot write %s", trace_path);
      $finish;
    end
    $fdisplay(trace, "# time_ns CLK RST_N CMP SMP RST CLKC PG[10:0] NG[10:0] DOUT[9:0] EOC");
    $fstrobe(trace, "%0.3f %b %b %b %b %b %b %b %b %b %b",
             $realtime, CLK, RST_N, CMP, SMP, RST, CLKC, PG, NG, DOUT, EOC);

    #(3 * PERIOD) RST_N = 1'b1;
    @(posedge EOC);
    #(0.1);
    $display("code = %0d", DOUT);
    $display("expected = %0d", CODE);
    #(7 * PERIOD);
    $fclose(trace);
    trace = 0;
    $finish;
  end

endmodule

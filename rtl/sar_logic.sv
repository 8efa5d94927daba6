// d_cosim wrapper of sar_ctrl with one input and one output vector.

module sar_logic (
    input  logic [2:0]  IN,
    output logic [31:0] OUT
);

  logic        smp;
  logic        rst;
  logic        clkc;
  logic [10:0] pg;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [10:0] ng;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [9:0]  dout;
  logic        eoc;

  sar_ctrl ctrl (
      .CLK  (IN[2]),
      .RST_N(IN[1]),
      .CMP  (IN[0]),
      .SMP  (smp),
      .RST  (rst),
      .CLKC (clkc),
      .PG   (pg),
      .NG   (ng),
      .DOUT (dout),
      .EOC  (eoc)
  );

  // The shim of vlnggen reads a port bit with a 32-bit shift, so the output
  // vector stops at 32 bits. NG3..NG0 always equal PG3..PG0 and are left out.
  // RST, PG and NG leave inverted, so the all-zero vector that d_cosim drives
  // before its first evaluation is the reset state. sar_io inverts them back.
  assign OUT = {smp, ~rst, clkc, ~pg, ~ng[10:4], dout, eoc};

endmodule

// The SAR controller runs one conversion every 16 CLK periods from a 16-cycle
// counter: tracking with SMP and RST high, sampling at the rising edge of
// cycle 2, ten decisions with CLKC high in the low half of cycles 3 to 12, and
// DOUT with EOC in cycle 13. The rising edge advances the counter and the
// trial code, and falling-edge flops end SMP and release the MSB drivers half
// a cycle early. Every flop resets to zero, which is also the reset state of
// the outputs. Release enters cycle 15, so RST is low for one cycle and the
// reset switches' gate booster is charged before the first sample.

module sar_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CMP,
    output logic        SMP,
    output logic        RST,
    output logic        CLKC,
    output logic [10:0] PG,
    output logic [10:0] NG,
    output logic [9:0]  DOUT,
    output logic        EOC
);

  // Rising-edge state
  logic       active;
  logic [3:0] cycle;
  logic       tracking;     // cycles 0 to 2 (SMP until its falling edge)
  logic       held;         // cycles 2 to 15 (RST low)
  logic       msb_driving;  // cycles 3 to 15
  logic       lsb_driving;  // cycles 3 to 13
  logic       deciding;     // cycles 3 to 12
  logic [9:0] code;
  logic [9:0] trial;

  // Falling-edge state
  logic       sample_done;  // second half of cycle 2
  logic       msb_release;  // second half of cycle 15

  logic [3:0] next_cycle;
  logic [9:0] resolved;

  assign next_cycle = active ? cycle + 4'd1 : 4'd15;
  assign resolved   = CMP ? (code & ~trial) : code;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      active      <= 1'b0;
      cycle       <= 4'd0;
      tracking    <= 1'b0;
      held        <= 1'b0;
      msb_driving <= 1'b0;
      lsb_driving <= 1'b0;
      deciding    <= 1'b0;
      code        <= 10'd0;
      trial       <= 10'd0;
      DOUT        <= 10'd0;
      EOC         <= 1'b0;
    end else begin
      active      <= 1'b1;
      cycle       <= next_cycle;
      tracking    <= (next_cycle <= 4'd2);
      held        <= (next_cycle >= 4'd2);
      msb_driving <= (next_cycle >= 4'd3);
      lsb_driving <= (next_cycle >= 4'd3 && next_cycle <= 4'd13);
      deciding    <= (next_cycle >= 4'd3 && next_cycle <= 4'd12);
      EOC         <= (next_cycle == 4'd13);

      // Successive approximation
      if (next_cycle == 4'd3) begin
        code  <= 10'b10_0000_0000;
        trial <= 10'b10_0000_0000;
      end else if (next_cycle >= 4'd4 && next_cycle <= 4'd13) begin
        code  <= resolved | (trial >> 1);
        trial <= trial >> 1;
      end

      if (next_cycle == 4'd13)
        DOUT <= resolved;
    end
  end

  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      sample_done <= 1'b0;
      msb_release <= 1'b0;
    end else begin
      sample_done <= active && cycle == 4'd2;
      msb_release <= active && cycle == 4'd15;
    end
  end

  // Sampling and reset switches
  assign SMP = tracking & ~sample_done;
  assign RST = ~held;

  // The decision window opens only while CLK is low. It changes right after
  // the rising edge, when the low phase is already over, so CLKC has no glitch.
  assign CLKC = deciding & ~CLK;

  // DAC drivers
  // PG low puts the bit at VREFP, NG low with PG high leaves it floating.
  // NG is always PG masked, so the crowbar state PG = 0, NG = 1 cannot occur.
  logic msb_on;
  logic msb_float;

  assign msb_on    = msb_driving & ~msb_release;
  assign msb_float = active & ~msb_on;

  always_comb begin
    for (int bit_index = 4; bit_index <= 9; bit_index++) begin
      PG[bit_index] = ~(msb_on & code[bit_index]);
      NG[bit_index] = PG[bit_index] & ~msb_float;
    end
    for (int bit_index = 0; bit_index <= 3; bit_index++) begin
      PG[bit_index] = ~(lsb_driving & code[bit_index]);
      NG[bit_index] = PG[bit_index];
    end
    PG[10] = 1'b1;
    NG[10] = ~msb_float;
  end

endmodule

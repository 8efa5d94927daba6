// The SAR controller runs one conversion every 16 CLK periods from a 16-cycle
// counter: tracking with SMP and RST high, sampling at the rising edge of cycle
// 2, ten decisions with CLKC high in the low half of cycles 3 to 12 (and an
// unread one in cycle 2), and DOUT with EOC in cycle 13. The rising edge
// advances the counter and the trial code, and falling-edge flops end SMP and
// release the MSB drivers half a cycle early. The code register is cleared
// wherever its drivers are off, so PG is that register inverted, and NG has a
// register of its own. Every flop resets to zero, which is also the reset state
// of the outputs. Release enters cycle 15, so RST is low for one cycle and the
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
  logic        active;
  logic [3:0]  cycle;
  logic        tracking;     // cycles 0 to 2 (SMP until its falling edge)
  logic        held;         // cycles 2 to 15 (RST low)
  logic        deciding;     // cycles 3 to 12
  logic [9:0]  code;         // bits at VREFP, zero where the drivers are off
  logic [9:0]  trial;
  logic [10:4] nmos_off;     // NG low, bit at VREFP or floating

  // Falling-edge state
  logic        sample_done;  // second half of cycle 2
  logic        msb_release;  // second half of cycle 15

  // Next state
  logic [3:0]  next_cycle;
  logic [9:0]  resolved;
  logic        next_msb_on;  // cycles 3 to 15
  logic        next_lsb_on;  // cycles 3 to 13
  logic [9:0]  next_code;

  assign next_cycle  = active ? cycle + 4'd1 : 4'd15;
  assign resolved    = CMP ? (code & ~trial) : code;
  assign next_msb_on = (next_cycle >= 4'd3);
  assign next_lsb_on = (next_cycle >= 4'd3 && next_cycle <= 4'd13);

  // Successive approximation
  always_comb begin
    next_code = code;
    if (next_cycle == 4'd3)
      next_code = 10'b10_0000_0000;
    else if (next_cycle >= 4'd4 && next_cycle <= 4'd13)
      next_code = resolved | (trial >> 1);
    next_code = next_code & {{6{next_msb_on}}, {4{next_lsb_on}}};
  end

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      active   <= 1'b0;
      cycle    <= 4'd0;
      tracking <= 1'b0;
      held     <= 1'b0;
      deciding <= 1'b0;
      code     <= 10'd0;
      trial    <= 10'd0;
      nmos_off <= 7'd0;
      DOUT     <= 10'd0;
      EOC      <= 1'b0;
    end else begin
      active   <= 1'b1;
      cycle    <= next_cycle;
      tracking <= (next_cycle <= 4'd2);
      held     <= (next_cycle >= 4'd2);
      deciding <= (next_cycle >= 4'd3 && next_cycle <= 4'd12);
      EOC      <= (next_cycle == 4'd13);
      code     <= next_code;

      if (next_cycle == 4'd3)
        trial <= 10'b10_0000_0000;
      else if (next_cycle >= 4'd4 && next_cycle <= 4'd13)
        trial <= trial >> 1;

      if (next_cycle == 4'd13)
        DOUT <= resolved;

      // The MSB drivers float while they are off, and BX is at VREFN while
      // they are on.
      nmos_off[9:4] <= next_code[9:4] | {6{!next_msb_on}};
      nmos_off[10]  <= !next_msb_on;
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
  // CLKC also rises in the low half of cycle 2, with the MSB plates floating.
  // That decision is never read. Its falling edge starts the preamp's
  // equaliser as the first trial is driven, as for every later trial.
  assign CLKC = (deciding | (tracking & held)) & ~CLK;

  // DAC drivers
  // PG low puts the bit at VREFP, NG low with PG high leaves it floating.
  // nmos_off is set wherever code is, so the crowbar state PG = 0, NG = 1
  // cannot occur. Each output is its register, inverted, with the MSB release
  // in the same gate where it applies.
  assign PG[10]   = 1'b1;
  assign PG[9:4]  = ~(code[9:4] & ~{6{msb_release}});
  assign PG[3:0]  = ~code[3:0];
  assign NG[10:4] = ~(nmos_off | {7{msb_release}});
  assign NG[3:0]  = PG[3:0];

endmodule

// Self-checking testbench of sar_ctrl with an ideal DAC and comparator.

`timescale 1ns / 1ps

module tb_sar_ctrl;

  localparam real PERIOD = 62.5;
  localparam int  REPORT_LIMIT = 40;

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

  int failures = 0;
  int unknowns = 0;
  int conversions = 0;

  function automatic void fail(string message);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("FAIL %0.2f ns: %s", $realtime, message);
  endfunction

  // Analog side
  // The input is in LSB. The DAC weighs every bit driven to VREFP (PG and NG
  // low). CMP is set when the DAC is above the held input, as VTOP is then
  // above VH, and the SR latch keeps it while CLKC is low.
  real vin = 0.0;
  real vin_held = 0.0;

  function automatic int dac_value();
    int value = 0;
    for (int k = 0; k < 10; k++)
      if (PG[k] === 1'b0 && NG[k] === 1'b0)
        value += 1 << k;
    return value;
  endfunction

  always @(negedge RST)
    vin_held = vin;

  always @(posedge CLKC) begin
    #5 CMP = (real'(dac_value()) > vin_held);
  end

  function automatic int ideal_code(real level);
    if (level < 0.0)
      return 0;
    if (level >= 1023.0)
      return 1023;
    return int'($floor(level));
  endfunction

  // Reference cycle count
  // The first rising edge after RST_N is released starts cycle 15, in which RST
  // is low with every driver at VREFN, and cycle 0 follows.
  bit armed = 0;
  bit running = 0;
  bit precharge = 0;
  int cycle = 0;
  int expected_dout = 0;

  always @(negedge RST_N) begin
    running = 0;
    expected_dout = 0;
    #0.001 armed = 1;
  end

  always @(posedge CLK) begin
    if (RST_N === 1'b1) begin
      precharge = !running;
      cycle     = running ? (cycle + 1) % 16 : 15;
      running   = 1;
      if (cycle == 13)
        expected_dout = ideal_code(vin_held);
    end
  end

  // Expected outputs in one half cycle
  function automatic int trial_code(int c);
    int final_code = ideal_code(vin_held);
    if (c >= 3 && c <= 12)
      return (final_code & ~((1 << (13 - c)) - 1)) | (1 << (12 - c));
    return final_code;
  endfunction

  task automatic check_half(bit low_half);
    logic        smp_expected;
    logic        rst_expected;
    logic        clkc_expected;
    logic        eoc_expected;
    logic [10:0] pg_expected;
    logic [10:0] ng_expected;
    int          code;
    bit          msb_on;
    bit          lsb_on;

    if (!running) begin
      smp_expected  = 0;
      rst_expected  = 1;
      clkc_expected = 0;
      eoc_expected  = 0;
      pg_expected   = '1;
      ng_expected   = '1;
    end else begin
      smp_expected  = cycle <= 1 || (cycle == 2 && !low_half);
      rst_expected  = cycle <= 1;
      clkc_expected = cycle >= 2 && cycle <= 12 && low_half;
      eoc_expected  = cycle == 13;
      msb_on        = (cycle >= 3 && cycle <= 14) || (cycle == 15 && !low_half);
      lsb_on        = cycle >= 3 && cycle <= 13;
      code          = precharge ? 0 : trial_code(cycle);
      for (int k = 4; k < 10; k++) begin
        pg_expected[k] = msb_on ? !code[k] : 1'b1;
        ng_expected[k] = msb_on ? !code[k] : 1'b0;
      end
      for (int k = 0; k < 4; k++) begin
        pg_expected[k] = lsb_on ? !code[k] : 1'b1;
        ng_expected[k] = pg_expected[k];
      end
      pg_expected[10] = 1'b1;
      ng_expected[10] = msb_on;
    end

    if (SMP !== smp_expected)
      fail($sformatf("cycle %0d low=%0d SMP %b, expected %b", cycle, low_half, SMP, smp_expected));
    if (RST !== rst_expected)
      fail($sformatf("cycle %0d low=%0d RST %b, expected %b", cycle, low_half, RST, rst_expected));
    if (CLKC !== clkc_expected)
      fail($sformatf("cycle %0d low=%0d CLKC %b, expected %b", cycle, low_half, CLKC, clkc_expected));
    if (EOC !== eoc_expected)
      fail($sformatf("cycle %0d low=%0d EOC %b, expected %b", cycle, low_half, EOC, eoc_expected));
    if (PG !== pg_expected || NG !== ng_expected)
      fail($sformatf("cycle %0d low=%0d PG %b NG %b, expected %b %b",
                     cycle, low_half, PG, NG, pg_expected, ng_expected));
    if (DOUT !== 10'(expected_dout))
      fail($sformatf("cycle %0d low=%0d DOUT %0d, expected %0d", cycle, low_half, DOUT, expected_dout));
  endtask

  // Ten nanoseconds after each edge the outputs must have settled.
  always @(posedge CLK) if (armed) #10 check_half(0);
  always @(negedge CLK) if (armed) #10 check_half(1);

  // Invariants
  // Sampled every 0.5 ns off the clock grid, from the first reset on.
  initial begin
    #0.1;
    forever begin
      if (armed) begin
        // Reduction XOR, because $isunknown of a concatenation is wrong in Icarus 13.
        if ((^{SMP, RST, CLKC, PG, NG, DOUT, EOC}) === 1'bx) begin
          unknowns++;
          if (unknowns <= REPORT_LIMIT)
            $display("UNKNOWN %0.2f ns: SMP %b RST %b CLKC %b PG %b NG %b DOUT %b EOC %b",
                     $realtime, SMP, RST, CLKC, PG, NG, DOUT, EOC);
        end
        if ((~PG & NG) != 0)
          fail($sformatf("PG = 0 with NG = 1: PG %b NG %b", PG, NG));
        if (SMP === 1'b1 && (PG[10:4] !== 7'b111_1111 || NG[10:4] !== 7'b000_0000))
          fail($sformatf("MSB drivers on while SMP is high: PG %b NG %b", PG, NG));
      end
      #0.5;
    end
  end

  always @(posedge CLKC) begin
    #0.01;
    // The pulse of cycle 2 only starts the preamp's equaliser. Its decision,
    // with the MSB plates floating, is never read.
    if (cycle != 2 && (PG !== NG || PG[10] !== 1'b1))
      fail($sformatf("a driver floats while CLKC is high: PG %b NG %b", PG, NG));
    if (SMP !== 1'b0 || RST !== 1'b0)
      fail("CLKC high while sampling");
  end

  // Stimulus helpers
  task automatic wait_cycle(int target);
    do begin
      @(posedge CLK);
      #1;
    end while (!(running && cycle == target));
  endtask

  task automatic convert(real level);
    int code;
    wait_cycle(0);
    vin = level;
    wait_cycle(14);
    code = ideal_code(level);
    conversions++;
    if (DOUT !== 10'(code))
      fail($sformatf("input %0.3f LSB gave code %0d, expected %0d", level, DOUT, code));
  endtask

  task automatic reset_state(string when);
    if (SMP !== 1'b0 || CLKC !== 1'b0 || RST !== 1'b1 || PG !== '1 || NG !== '1
        || DOUT !== '0 || EOC !== 1'b0)
      fail($sformatf("reset state %s: SMP %b CLKC %b RST %b PG %b NG %b DOUT %b EOC %b",
                     when, SMP, CLKC, RST, PG, NG, DOUT, EOC));
  endtask

  // Holds RST_N low for three cycles and releases it on a falling edge,
  // or in the middle of the low phase if late is set.
  task automatic reset_pulse(string when, bit late = 0);
    RST_N = 1'b0;
    #0.1 reset_state(when);
    repeat (3) @(posedge CLK);
    reset_state({when, ", held"});
    @(negedge CLK);
    if (late)
      #12;
    RST_N = 1'b1;
    @(posedge CLK);
    #1;
    if (SMP !== 1'b0 || RST !== 1'b0 || PG !== '1 || NG !== '1)
      fail($sformatf("first rising edge after the reset %s did not start cycle 15", when));
    @(posedge CLK);
    #1;
    if (SMP !== 1'b1 || RST !== 1'b1)
      fail($sformatf("second rising edge after the reset %s did not start cycle 0", when));
  endtask

  int first_conversion_code;
  int varied[8] = '{65, 194, 324, 456, 582, 713, 845, 958};

  initial begin
    // Power-up reset before any clock edge
    RST_N = 1'bx;
    #2;
    RST_N = 1'b0;
    #0.1 reset_state("at start");
    repeat (3) @(posedge CLK);
    reset_state("at start, held");
    @(negedge CLK);
    RST_N = 1'b1;

    // Every code at mid-step
    for (int k = 0; k < 1024; k++)
      convert(k + 0.5);

    // Edges near 0, mid-scale and full scale
    convert(0.0);
    convert(-0.4);
    convert(-20.0);
    for (int k = 1; k <= 3; k++) begin
      convert(k - 0.01);
      convert(k + 0.01);
    end
    for (int k = 510; k <= 513; k++) begin
      convert(k - 0.01);
      convert(k + 0.01);
    end
    for (int k = 1022; k <= 1023; k++) begin
      convert(k - 0.01);
      convert(k + 0.01);
    end
    convert(1023.99);
    convert(1024.5);
    convert(1100.0);

    // Varied low bits
    foreach (varied[i]) begin
      convert(varied[i] + 0.2);
      convert(varied[i] + 0.8);
      convert(varied[i] - 0.2);
    end

    // Reset during a decision (CLKC high, CLK low)
    wait_cycle(7);
    @(negedge CLK);
    #12;
    reset_pulse("during a decision");
    vin = 324.5;
    wait_cycle(14);
    first_conversion_code = DOUT;
    if (DOUT !== 10'd324)
      fail($sformatf("first conversion after reset gave %0d, expected 324", DOUT));
    convert(324.5);
    if (DOUT !== 10'(first_conversion_code))
      fail("second conversion after reset differs from the first");

    // Reset while EOC is high
    wait_cycle(13);
    #5;
    reset_pulse("with EOC high", 1);
    convert(713.5);

    // Reset just after SMP falls
    wait_cycle(2);
    @(negedge CLK);
    #3;
    reset_pulse("after SMP falls");
    convert(65.5);
    convert(958.5);

    repeat (4) @(posedge CLK);
    $display("conversions = %0d", conversions);
    $display("unknowns = %0d", unknowns);
    $display("failures = %0d", failures + unknowns);
    $finish;
  end

endmodule

// Testbench body shared by the controller benches, which set PERIOD, DECISION and
// READING_LIMIT before they include it.

  logic        CLK = 1'b0, RST_N, START = 1'b0, FW_SEL = 1'b0, SAT = 1'b0;
  logic        CMPI, CMPQ;
  logic [30:0] T;
  logic        INT, INTH, CHOP, RS_N, EN_N, BIF, CLKC, VALID, OVF;
  logic [7:0]  DI, DQ, CODE_I, CODE_Q;

  sensor_ctrl dut (
      .CLK    (CLK),
      .RST_N  (RST_N),
      .START  (START),
      .FW_SEL (FW_SEL),
      .CMPI   (CMPI),
      .CMPQ   (CMPQ),
      .SAT    (SAT),
      .T      (T),
      .INT    (INT),
      .INTH   (INTH),
      .CHOP   (CHOP),
      .RS_N   (RS_N),
      .EN_N   (EN_N),
      .BIF    (BIF),
      .DI     (DI),
      .DQ     (DQ),
      .CLKC   (CLKC),
      .CODE_I (CODE_I),
      .CODE_Q (CODE_Q),
      .VALID  (VALID),
      .OVF    (OVF)
  );

  always #(PERIOD / 2) CLK = ~CLK;

  // COMPARATOR STAND-IN
  // Each comparator answers high while CLKC is high and the trial code is
  // above its target, so the SAR settles on the target.
  int target_i = 128, target_q = 128;

  assign #(DECISION) CMPI = CLKC && (DI > target_i);
  assign #(DECISION) CMPQ = CLKC && (DQ > target_q);

  // CHECKS
  int checks = 0, failures = 0;

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // READING
  // Inputs change on falling edges, and START is high for one rising edge,
  // where start_reading returns. latency counts the clocks from that edge to
  // the one that raises VALID.
  int latency;

  task automatic start_reading(input logic slow, input int code_i, input int code_q);
    @(negedge CLK);
    FW_SEL   = slow;
    target_i = code_i;
    target_q = code_q;
    repeat (2) @(negedge CLK);
    START = 1'b1;
    START <= #(PERIOD) 1'b0;
    @(posedge CLK);
  endtask

  task automatic wait_valid(input string name);
    latency = 0;
    @(negedge CLK);
    while (VALID !== 1'b1 && latency < READING_LIMIT) begin
      @(negedge CLK);
      latency++;
    end
    check(VALID === 1'b1, $sformatf("%s: no VALID within %0d clocks", name, READING_LIMIT));
  endtask

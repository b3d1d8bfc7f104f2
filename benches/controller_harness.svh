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

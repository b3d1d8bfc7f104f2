// Controller and real-number model of the analog core, wired as in the core, for benches that set PERIOD.

  logic        CLK = 1'b0, RST_N, START = 1'b0, FW_SEL = 1'b0;
  logic        CMPI, CMPQ, SAT;
  logic [30:0] T;
  logic        INT, INTH, CHOP, RS_N, EN_N, BIF, CLKC, VALID, OVF;
  logic [7:0]  DI, DQ, CODE_I, CODE_Q;
  real         rf_amplitude = 0.0, rf_offset = 0.0, rf_phase = 0.0;
  real         if_i, if_q, top_i, top_q;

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

  sensor_core_model core (
      .T            (T),
      .INT          (INT),
      .INTH         (INTH),
      .CHOP         (CHOP),
      .RS_N         (RS_N),
      .EN_N         (EN_N),
      .BIF          (BIF),
      .DI           (DI),
      .DQ           (DQ),
      .CLKC         (CLKC),
      .CMPI         (CMPI),
      .CMPQ         (CMPQ),
      .SAT          (SAT),
      .rf_amplitude (rf_amplitude),
      .rf_offset    (rf_offset),
      .rf_phase     (rf_phase),
      .if_i         (if_i),
      .if_q         (if_q),
      .top_i        (top_i),
      .top_q        (top_q)
  );

  always #(PERIOD / 2) CLK = ~CLK;

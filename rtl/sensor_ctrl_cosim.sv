// Flat port wrapper of the controller for ngspice d_cosim.

`timescale 1ns / 1ps

// The Icarus shim of d_cosim handles at most 32 bits per port, and a wider
// port hangs ngspice, so the outputs are split into three vectors. Icarus
// keeps the declaration order, so the bridge lists stay one flat list with
// the most significant bit of each vector first.
module sensor_ctrl_cosim (
    input  wire [6:0]  pins_in,      // CLK RST_N START FW_SEL CMPI CMPQ SAT
    output wire [31:0] window_out,   // T[30:0] INT
    output wire [21:0] switch_out,   // INTH CHOP RS_N EN_N BIF DI[7:0] DQ[7:0] CLKC
    output wire [17:0] result_out    // CODE_I[7:0] CODE_Q[7:0] VALID OVF
);

  wire        clk, rst_n, start, fw_sel, cmpi, cmpq, sat;
  wire [30:0] t;
  wire [7:0]  di, dq, code_i, code_q;
  wire        int_out, inth, chop, rs_n, en_n, bif, clkc, valid, ovf;

  assign {clk, rst_n, start, fw_sel, cmpi, cmpq, sat} = pins_in;

  sensor_ctrl core (
      .CLK    (clk),
      .RST_N  (rst_n),
      .START  (start),
      .FW_SEL (fw_sel),
      .CMPI   (cmpi),
      .CMPQ   (cmpq),
      .SAT    (sat),
      .T      (t),
      .INT    (int_out),
      .INTH   (inth),
      .CHOP   (chop),
      .RS_N   (rs_n),
      .EN_N   (en_n),
      .BIF    (bif),
      .DI     (di),
      .DQ     (dq),
      .CLKC   (clkc),
      .CODE_I (code_i),
      .CODE_Q (code_q),
      .VALID  (valid),
      .OVF    (ovf)
  );

  assign window_out = {t, int_out};
  assign switch_out = {inth, chop, rs_n, en_n, bif, di, dq, clkc};
  assign result_out = {code_i, code_q, valid, ovf};

endmodule

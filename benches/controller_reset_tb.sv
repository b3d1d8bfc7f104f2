// Reset of the controller asserted at every clock of a reading in both window modes.

`timescale 1ns / 1ps

module controller_reset_tb;

  localparam realtime PERIOD        = 31.25;  // 32 MHz
  localparam realtime DECISION      = 8.0;    // comparator answer after CLKC rises
  localparam int      READING_LIMIT = 320;    // clocks before a reading counts as hung

  `include "controller_harness.svh"

  // OUTPUTS
  logic [71:0] outputs;

  assign outputs = {T, INT, INTH, CHOP, RS_N, EN_N, BIF, DI, DQ, CLKC, CODE_I, CODE_Q, VALID, OVF};

  // Every output low under reset but BIF, which keeps the bottom plates on IF
  localparam logic [71:0] RESET_OUTPUTS = {31'd0, 5'b00000, 1'b1, 8'd0, 8'd0, 1'b0, 8'd0, 8'd0, 1'b0, 1'b0};

  // EDGE CHECKS
  // Outputs are sampled on both clock edges, before the flops update. Reset
  // values are judged on edges after RST_N fell.
  bit      checking = 1'b0;
  realtime reset_time;
  int      cycles = 0, bits = 0, unknown = 0;

  always @(CLK)
    if (checking) begin
      if (CLK) cycles++;
      bits += $bits(outputs);
      if ($isunknown(outputs))
        for (int b = 0; b < $bits(outputs); b++)
          if ($isunknown(outputs[b])) unknown++;
      if (RST_N === 1'b0 && $realtime > reset_time && outputs !== RESET_OUTPUTS) begin
        failures++;
        $display("FAIL outputs %h under reset at %.3f ns, not %h", outputs, $realtime, RESET_OUTPUTS);
      end
    end


  function automatic bit beyond(input int code_i, input int code_q);
    return (code_i - 128) * (code_i - 128) + (code_q - 128) * (code_q - 128) > dut.OVERLOAD_LEVEL;
  endfunction

  task automatic finish_reading(input int code_i, input int code_q, input string name);
    wait_valid(name);
    check(CODE_I === 8'(code_i) && CODE_Q === 8'(code_q),
          $sformatf("%s: codes %0d %0d, not %0d %0d", name, CODE_I, CODE_Q, code_i, code_q));
    check(OVF === beyond(code_i, code_q), $sformatf("%s: OVF %b", name, OVF));
    @(negedge CLK);
    check(VALID === 1'b0, $sformatf("%s: VALID longer than one clock", name));
  endtask

  // RESET AT CLOCK k
  // RST_N falls offset of a clock after the k-th rising edge of a reading
  // (0 samples START), is held for hold clocks and rises at the same phase.
  // The controller must then idle with its reset outputs, and a full reading
  // with targets that change from trial to trial must follow.
  int trials = 0;

  task automatic reset_trial(input logic slow, input int k, input real offset, input int hold);
    string name = $sformatf("%s mode, reset at clock %0d + %.2f",
                            slow ? "250 kHz" : "500 kHz", k, offset);
    int code_i = (37 * k + 11) % 256;
    int code_q = (101 * k + 200) % 256;

    trials++;
    start_reading(slow, 128, 128);
    repeat (k) @(posedge CLK);
    #(offset * PERIOD) RST_N = 1'b0;
    reset_time = $realtime;
    repeat (hold) @(posedge CLK);
    #(offset * PERIOD) RST_N = 1'b1;
    repeat (4) @(negedge CLK);
    check(outputs === RESET_OUTPUTS, $sformatf("%s: outputs %h idle after release", name, outputs));

    start_reading(slow, code_i, code_q);
    finish_reading(code_i, code_q, name);
  endtask

  // SEQUENCE
  int reading_clocks [2];

  initial begin
    #1 RST_N = 1'b0;
    reset_time = $realtime;
    checking   = 1'b1;
    repeat (3) @(negedge CLK);
    RST_N = 1'b1;
    repeat (3) @(negedge CLK);

    // Length of an undisturbed reading in each mode, START to VALID low
    for (int slow = 0; slow < 2; slow++) begin
      start_reading(slow[0], 90, 165);
      finish_reading(90, 165, "reading before the trials");
      reading_clocks[slow] = latency + 2;
    end

    for (int slow = 0; slow < 2; slow++)
      for (int k = 0; k < reading_clocks[slow]; k++) begin
        reset_trial(slow[0], k, 0.0, 1 + k % 3);
        reset_trial(slow[0], k, 0.5, 1 + k % 3);
        reset_trial(slow[0], k, 0.37, 1 + k % 3);
        reset_trial(slow[0], k, 0.81, 1 + k % 3);
      end

    checking = 1'b0;
    $display("%0d trials over readings of %0d and %0d clocks", trials, reading_clocks[0], reading_clocks[1]);
    $display("reset_cycles_checked = %0d", cycles);
    $display("reset_bits_checked = %0d", bits);
    $display("reset_failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

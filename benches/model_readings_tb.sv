// Readings of the controller driving the real-number model of the analog core.

`timescale 1ns / 1ps

module model_readings_tb;

  localparam realtime PERIOD        = 31.25;  // 32 MHz
  localparam int      READING_LIMIT = 320;    // clocks before a reading counts as hung
  localparam int      CAPACITY      = 1024;   // readings in one list
  localparam int      WORD_LIMIT    = 6;

  `include "model_harness.svh"

  // READINGS LIST
  string list_path;
  int    list_line;
  int    count = 0;
  string names [0:CAPACITY-1];
  bit    modes [0:CAPACITY-1];
  real   amplitudes [0:CAPACITY-1], offsets [0:CAPACITY-1], phases [0:CAPACITY-1];
  string words [0:WORD_LIMIT-1];
  int    word_count;

  task automatic fail(input string message);
    $fatal(1, "%s line %0d: %s", list_path, list_line, message);
  endtask

  `include "text_fields.svh"

  task automatic load_readings;
    int    file;
    string line;
    if (!$value$plusargs("readings=%s", list_path))
      $fatal(1, "model_readings_tb: no +readings=PATH");
    file = $fopen(list_path, "r");
    if (file == 0)
      $fatal(1, "model_readings_tb: cannot open %s", list_path);

    list_line = 0;
    while ($fgets(line, file) > 0) begin
      list_line++;
      split_line(line);
      if (word_count == 0) continue;
      if (word_count != 5)
        fail($sformatf("%0d items, not NAME MODE AMPLITUDE OFFSET PHASE", word_count));
      if (words[1] != "0" && words[1] != "1")
        fail($sformatf("mode %s is not 0 or 1", words[1]));
      if (count == CAPACITY)
        fail($sformatf("more than %0d readings", CAPACITY));
      names[count] = words[0];
      modes[count] = (words[1] == "1");
      number(2, amplitudes[count]);
      number(3, offsets[count]);
      number(4, phases[count]);
      count++;
    end
    $fclose(file);
    if (count == 0)
      $fatal(1, "model_readings_tb: %s holds no readings", list_path);
  endtask

  // TOP PLATES AT THE FIRST DECISION
  // CLKC does not move the top plates, so the values at its rise are those just before it.
  bit  first_pending = 1'b0;
  real first_top_i, first_top_q;

  always @(posedge CLKC)
    if (first_pending) begin
      first_top_i   = top_i;
      first_top_q   = top_q;
      first_pending = 1'b0;
    end

  // READING
  // Inputs change on falling edges, and START is high for one rising edge.
  task automatic reading(input int index);
    int clocks = 0;
    @(negedge CLK);
    FW_SEL       = modes[index];
    rf_amplitude = amplitudes[index];
    rf_offset    = offsets[index];
    rf_phase     = phases[index];
    repeat (2) @(negedge CLK);
    first_pending = 1'b1;
    first_top_i   = 0.0;
    first_top_q   = 0.0;
    START = 1'b1;
    START <= #(PERIOD) 1'b0;
    @(posedge CLK);

    @(negedge CLK);
    while (VALID !== 1'b1 && clocks < READING_LIMIT) begin
      @(negedge CLK);
      clocks++;
    end
    if (VALID !== 1'b1)
      $fatal(1, "%s: no VALID within %0d clocks", names[index], READING_LIMIT);
    $display("reading %s %0d %0d %.9e %.9e %0d", names[index], CODE_I, CODE_Q, first_top_i, first_top_q, OVF);
  endtask

  // SEQUENCE
  initial begin
    load_readings();
    #1 RST_N = 1'b0;
    repeat (3) @(negedge CLK);
    RST_N = 1'b1;
    repeat (3) @(negedge CLK);

    for (int index = 0; index < count; index++)
      reading(index);

    $display("readings = %0d", count);
    $finish;
  end

endmodule

// Overload flag and reading timing of the controller against forced comparator answers.

`timescale 1ns / 1ps

module controller_overload_tb;

  localparam realtime PERIOD        = 31.25;  // 32 MHz
  localparam realtime DECISION      = 8.0;    // comparator answer after CLKC rises
  localparam realtime SAT_RELEASE   = 10.0;   // detector recovery after RS_N falls
  localparam int      READING_LIMIT = 320;    // clocks before a reading counts as hung

  // Reset, integration, conversion and done clocks
  localparam int READING_CLOCKS_500K = 4 + 64 + 10 + 1;
  localparam int READING_CLOCKS_250K = 4 + 128 + 10 + 1;

  `include "controller_harness.svh"

  // The level is read from the controller, so every case follows it.
  int level;

  initial level = dut.OVERLOAD_LEVEL;

  // SATURATION STAND-IN
  // SAT rises sat_offset of a clock after the given rising edge of the
  // integration and falls once RS_N has reset the plates.
  int          sat_clock  = -1;  // never
  real         sat_offset = 0.5;
  realtime     sat_time, sat_latency;
  logic [30:0] window_at_sat;

  always @(posedge INT)
    if (sat_clock >= 0) begin
      repeat (sat_clock) @(posedge CLK);
      #(sat_offset * PERIOD) SAT = 1'b1;
      sat_time      = $realtime;
      window_at_sat = T;
      wait (!INT && T == '0);
      sat_latency = ($realtime - sat_time) / PERIOD;
      @(negedge RS_N) #(SAT_RELEASE) SAT = 1'b0;
    end

  // INTEGRATION LENGTH
  realtime int_rise_time, integration_clocks;

  always @(posedge INT) int_rise_time = $realtime;
  always @(posedge EN_N) integration_clocks = ($realtime - int_rise_time) / PERIOD;

  function automatic int power(input int code_i, input int code_q);
    return (code_i - 128) * (code_i - 128) + (code_q - 128) * (code_q - 128);
  endfunction

  function automatic bit beyond(input int code_i, input int code_q);
    return power(code_i, code_q) > level
           || code_i == 0 || code_i == 255 || code_q == 0 || code_q == 255;
  endfunction

  function automatic int code_of(input real value);
    int rounded = $rtoi($floor(value + 0.5));
    return rounded < 0 ? 0 : rounded > 255 ? 255 : rounded;
  endfunction

  task automatic reading(input logic slow, input int code_i, input int code_q);
    start_reading(slow, code_i, code_q);
    wait_valid("reading");
  endtask

  task automatic level_case(input logic slow, input int code_i, input int code_q, input string name);
    reading(slow, code_i, code_q);
    check(CODE_I == code_i && CODE_Q == code_q,
          $sformatf("%s: codes %0d %0d for targets %0d %0d", name, CODE_I, CODE_Q, code_i, code_q));
    check(OVF === beyond(code_i, code_q),
          $sformatf("%s: codes %0d %0d, power %0d against level %0d, OVF %b",
                    name, code_i, code_q, power(code_i, code_q), level, OVF));
  endtask

  task automatic clipped_case(input logic slow, input int code_i, input int code_q, input string name);
    level_case(slow, code_i, code_q, name);
    check(OVF === 1'b1, $sformatf("%s: OVF low on a clipped code", name));
  endtask

  // READING TIMING
  // With START held high the readings follow each other, and the clocks
  // between two VALID pulses are the reading as the controller counts it.
  task automatic timing_case(input logic slow, input int expected);
    int period = 0;
    string mode = slow ? "250 kHz" : "500 kHz";

    // START passes two synchroniser flops, and VALID rises as the done clock begins.
    reading(slow, 90, 165);
    check(latency == expected + 1,
          $sformatf("%s mode: START to VALID %0d clocks, not %0d", mode, latency, expected + 1));
    check(integration_clocks == (slow ? 128 : 64),
          $sformatf("%s mode: INT to EN_N %.2f clocks", mode, integration_clocks));
    check(CODE_I == 90 && CODE_Q == 165 && OVF === beyond(90, 165),
          $sformatf("%s mode: codes %0d %0d, OVF %b", mode, CODE_I, CODE_Q, OVF));
    @(negedge CLK);
    check(VALID === 1'b0, $sformatf("%s mode: VALID longer than one clock", mode));

    START = 1'b1;
    while (VALID !== 1'b1 && period < READING_LIMIT) begin
      @(negedge CLK);
      period++;
    end
    @(negedge CLK);
    START  = 1'b0;
    period = 1;
    while (VALID !== 1'b1 && period < READING_LIMIT) begin
      @(negedge CLK);
      period++;
    end
    check(period == expected, $sformatf("%s mode: %0d clocks a reading, not %0d", mode, period, expected));
    $display("%s mode: %0d clocks a reading, %0d from START to VALID, INT to EN_N %.2f clocks",
             mode, period, latency, integration_clocks);
    if (slow) $display("reading_clocks_250k = %0d", period);
    else      $display("reading_clocks_500k = %0d", period);
    repeat (2) @(negedge CLK);
  endtask

  // VECTORS JUST INSIDE AND JUST BEYOND THE LEVEL
  task automatic vector_cases(input logic slow, input int phase);
    real below = -1.0, above = -1.0, amplitude, cosine, sine;
    string mode = slow ? "250 kHz" : "500 kHz";

    cosine = $cos(phase * 3.14159265358979 / 180.0);
    sine   = $sin(phase * 3.14159265358979 / 180.0);
    for (int step = 0; step <= 18200; step++) begin
      amplitude = 0.01 * step;
      if (power(code_of(128.0 + amplitude * cosine), code_of(128.0 + amplitude * sine)) <= level)
        below = amplitude;
      else if (above < 0.0)
        above = amplitude;
    end

    level_case(slow, code_of(128.0 + below * cosine), code_of(128.0 + below * sine),
               $sformatf("%s mode, %0d degrees, %.2f LSB", mode, phase, below));
    check(OVF === 1'b0, $sformatf("%s mode, %0d degrees: OVF set at %.2f LSB", mode, phase, below));
    level_case(slow, code_of(128.0 + above * cosine), code_of(128.0 + above * sine),
               $sformatf("%s mode, %0d degrees, %.2f LSB", mode, phase, above));
    check(OVF === 1'b1, $sformatf("%s mode, %0d degrees: OVF low at %.2f LSB", mode, phase, above));
    $display("%s mode, %0d degrees: %.2f LSB reads OVF low, %.2f LSB sets it", mode, phase, below, above);
  endtask

  // LEVEL EDGE AT EVERY CODE
  // For every code of one component, the other sits on the last code below
  // the level and the first beyond it, above and below mid-scale.
  task automatic edge_sweep(input bit swap);
    for (int code = 0; code < 256; code++)
      for (int side = -1; side <= 1; side += 2) begin
        int distance = 0;
        while (distance < 128 && (code - 128) * (code - 128) + distance * distance <= level)
          distance++;
        for (int other = distance - 1; other <= distance; other++)
          if (other >= 0) begin
            if (swap) level_case(1'b0, code_of(128 + side * other), code, "edge sweep");
            else      level_case(1'b0, code, code_of(128 + side * other), "edge sweep");
          end
      end
  endtask

  // SATURATION
  task automatic sat_case(input logic slow, input int clock, input real offset, input bit timed);
    string name = $sformatf("%s mode, SAT %.1f clocks into the integration",
                            slow ? "250 kHz" : "500 kHz", clock + offset);
    sat_clock   = clock;
    sat_offset  = offset;
    sat_latency = -1.0;
    reading(slow, 128, 128);
    sat_clock = -1;
    check(OVF === 1'b1, $sformatf("%s: OVF low", name));
    check(CODE_I == 128 && CODE_Q == 128, $sformatf("%s: codes %0d %0d", name, CODE_I, CODE_Q));
    if (timed) begin
      check(window_at_sat != '0, $sformatf("%s: window code 0 when SAT rose", name));
      check(sat_latency >= 2.5 && sat_latency <= 3.5,
            $sformatf("%s: INT low and T at 0 after %.2f clocks", name, sat_latency));
      $display("%s: INT low and T at 0 after %.2f clocks", name, sat_latency);
    end
  endtask

  // SEQUENCE
  initial begin
    #1 RST_N = 1'b0;
    repeat (3) @(negedge CLK);
    RST_N = 1'b1;
    repeat (3) @(negedge CLK);
    $display("overload level %0d LSB^2", level);

    timing_case(1'b0, READING_CLOCKS_500K);
    timing_case(1'b1, READING_CLOCKS_250K);

    for (int phase = 0; phase < 360; phase += 45)
      vector_cases(1'b0, phase);
    for (int phase = 0; phase <= 90; phase += 45)
      vector_cases(1'b1, phase);

    // Clipped components, then their neighbours, which the level alone judges
    clipped_case(1'b0, 255, 128, "I at 255");
    clipped_case(1'b0, 0, 128, "I at 0");
    clipped_case(1'b0, 128, 255, "Q at 255");
    clipped_case(1'b0, 128, 0, "Q at 0");
    clipped_case(1'b1, 255, 0, "I at 255 and Q at 0");
    level_case(1'b0, 254, 128, "I at 254");
    level_case(1'b0, 1, 128, "I at 1");

    edge_sweep(1'b0);
    edge_sweep(1'b1);

    sat_case(1'b0, 32, 0.1, 1'b1);
    sat_case(1'b0, 32, 0.5, 1'b1);
    sat_case(1'b0, 32, 0.9, 1'b1);
    sat_case(1'b1, 64, 0.1, 1'b1);
    sat_case(1'b1, 64, 0.5, 1'b1);
    sat_case(1'b1, 64, 0.9, 1'b1);
    sat_case(1'b0, 63, 0.5, 1'b0);
    sat_case(1'b1, 127, 0.5, 1'b0);

    level_case(1'b0, 128, 128, "no SAT after an overloaded reading");
    check(OVF === 1'b0, "OVF set with no SAT at mid-scale");

    $display("overload_checks = %0d", checks);
    $display("overload_failures = %0d", failures);
    $finish;
  end

endmodule

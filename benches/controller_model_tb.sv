// Controller driving the real-number model of the analog core, judged against an ideal window sequence.

`timescale 1ns / 1ps

module controller_model_tb;

  localparam realtime PERIOD        = 31.25;   // 32 MHz
  localparam int      READING_LIMIT = 320;     // clocks before a reading counts as hung
  localparam real     PI            = 3.14159265358979323846;
  localparam real     CODE_BAND     = 0.02;    // LSB either side of a code boundary
  localparam real     TOP_TOLERANCE = 1.0e-6;  // relative, against at least one LSB
  localparam real     SAT_MARGIN    = 0.01;    // V

  `include "model_harness.svh"

  // CHECKS
  int checks = 0, failures = 0, readings = 0, boundary_codes = 0;

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // OUTPUTS
  logic [71:0] outputs;

  assign outputs = {T, INT, INTH, CHOP, RS_N, EN_N, BIF, DI, DQ, CLKC, CODE_I, CODE_Q, VALID, OVF};

  // Every output low under reset but BIF, which keeps the bottom plates on IF
  localparam logic [71:0] RESET_OUTPUTS = {31'd0, 5'b00000, 1'b1, 8'd0, 8'd0, 1'b0, 8'd0, 8'd0, 1'b0, 1'b0};

  // MONITORS
  // Unknown outputs are counted on both clock edges once the first reset is over.
  bit monitoring = 1'b0, valid_before = 1'b0;
  int unknown_edges = 0, valid_pulses = 0, int_rises = 0;

  always @(CLK)
    if (monitoring && $isunknown(outputs)) begin
      unknown_edges++;
      if (unknown_edges <= 10)
        $display("unknown outputs %h at %.3f ns", outputs, $realtime);
    end

  always @(negedge CLK)
    if (monitoring) begin
      if (VALID === 1'b1)
        check(!valid_before, $sformatf("VALID high for more than one clock at %.3f ns", $realtime));
      valid_before = (VALID === 1'b1);
    end

  always @(posedge VALID) valid_pulses++;

  // TONE AND TIME AT THE RISE OF INT
  realtime int_rise_time = 0.0;
  bit      tone_slow = 1'b0;
  real     tone_amplitude = 0.0, tone_offset = 0.0, tone_phase = 0.0;
  bit      first_pending = 1'b0, first_seen = 1'b0;
  real     first_top [0:1];

  always @(posedge INT) begin
    int_rises++;
    int_rise_time  = $realtime;
    tone_slow      = FW_SEL;
    tone_amplitude = rf_amplitude;
    tone_offset    = rf_offset;
    tone_phase     = rf_phase;
    first_pending  = 1'b1;
    first_seen     = 1'b0;
  end

  // CLKC does not move the top plates, so the values at its rise are those of the first decision.
  always @(posedge CLKC)
    if (first_pending) begin
      first_top[0]  = top_i;
      first_top[1]  = top_q;
      first_pending = 1'b0;
      first_seen    = 1'b1;
    end

  // IDEAL WINDOW
  int hann [0:31] = '{0, 1, 2, 4, 6, 8, 11, 14, 17, 20, 23, 25, 27, 29, 30, 31,
                      31, 30, 29, 27, 25, 23, 20, 17, 14, 11, 8, 6, 4, 2, 1, 0};

  function automatic int window_clocks(input bit slow);
    return slow ? 128 : 64;
  endfunction

  function automatic string mode_name(input bit slow);
    return slow ? "250 kHz" : "500 kHz";
  endfunction

  // Window rate, so that offsets can be given in bins
  function automatic real window_rate(input bit slow);
    return 1.0e9 / (window_clocks(slow) * PERIOD);
  endfunction

  // EXPECTED READING
  // Each window step lasts exactly 2 or 4 clocks from the rise of INT, CHOP is high for
  // the second 16 steps and the IF nodes are sampled when EN_N rises after the last step.
  // The gains, the compression and the leak are the model's, the steps are chained here.
  real expected_level [0:1], expected_top [0:1], expected_drop;

  // Integral of e^(-a (T - t)) over a span T, which is T for no leak
  function automatic real held_integral(input real rate, input real span);
    return (rate == 0.0) ? span : (1.0 - $exp(-rate * span)) / rate;
  endfunction

  task automatic expect_reading(input bit slow, input real amplitude, input real offset, input real phase,
                                input realtime start);
    int  mode = slow ? 1 : 0;  // the model's mode index, 0 for 500 kHz
    real step_clocks = window_clocks(slow) / 32;
    real lsb = core.vdda / 1024.0;
    real w = 2.0 * PI * offset;
    real source_re = amplitude * $cos(phase * PI / 180.0);
    real source_im = amplitude * $sin(phase * PI / 180.0);
    real start_seconds = start * 1.0e-9;
    real difference [0:1];
    real begin_seconds, end_seconds, span, e_re, e_im, sign, factor_re, factor_im;
    real gain_re, gain_im, drive_re, drive_im, slice_re, slice_im, drop;
    real rate, decay, numerator_re, numerator_im, denominator, charge;
    int  code;

    difference[0] = 0.0;
    difference[1] = 0.0;
    expected_drop = 0.0;
    for (int step = 0; step < 32; step++) begin
      code          = hann[step];
      begin_seconds = (start + step * step_clocks * PERIOD) * 1.0e-9;
      end_seconds   = (start + (step + 1) * step_clocks * PERIOD) * 1.0e-9;
      span          = end_seconds - begin_seconds;
      sign          = (step >= 16) ? -1.0 : 1.0;

      core.compression_at(mode, core.gate_gain[mode][code] * amplitude, factor_re, factor_im);
      for (int path = 0; path < 2; path++) begin
        rate  = core.leak[mode][path] / core.ctot;
        decay = $exp(-rate * span);

        // E = (e^(j w tb) - e^(-a T) e^(j w ta)) / (a + j w)
        if (rate == 0.0 && w == 0.0) begin
          e_re = span;
          e_im = 0.0;
        end else if (rate == 0.0) begin
          e_re = ($sin(w * end_seconds) - $sin(w * begin_seconds)) / w;
          e_im = ($cos(w * begin_seconds) - $cos(w * end_seconds)) / w;
        end else begin
          numerator_re = $cos(w * end_seconds) - decay * $cos(w * begin_seconds);
          numerator_im = $sin(w * end_seconds) - decay * $sin(w * begin_seconds);
          denominator  = rate * rate + w * w;
          e_re = (numerator_re * rate + numerator_im * w) / denominator;
          e_im = (numerator_im * rate - numerator_re * w) / denominator;
        end

        slice_re = core.slice_re[mode][path][code];
        slice_im = core.slice_im[mode][path][code];
        gain_re  = core.feedthrough_re[mode][path] + slice_re * factor_re - slice_im * factor_im;
        gain_im  = core.feedthrough_im[mode][path] + slice_re * factor_im + slice_im * factor_re;
        drive_re = gain_re * source_re - gain_im * source_im;
        drive_im = gain_re * source_im + gain_im * source_re;
        charge   = drive_re * e_re - drive_im * e_im + sign * core.quiet[mode][path] * held_integral(rate, span);
        difference[path] = difference[path] * decay + charge / core.ctot;

        // Lowest IF node at the end of the step, for the saturation detector
        drop = core.if_current[mode] * (end_seconds - start_seconds) / core.ctot + 0.5 * $abs(difference[path]);
        if (drop > expected_drop) expected_drop = drop;
      end
    end

    for (int path = 0; path < 2; path++) begin
      expected_level[path] = 127.5 + difference[path] / lsb + core.comparator_offset[path] / (core.beta * lsb);
      expected_top[path]   = core.beta * (0.5 * lsb - difference[path]);
    end
  endtask

  function automatic int clip(input int code);
    return code < 0 ? 0 : code > 255 ? 255 : code;
  endfunction

  function automatic bit beyond(input int code_i, input int code_q);
    return (code_i - 128) * (code_i - 128) + (code_q - 128) * (code_q - 128) > dut.OVERLOAD_LEVEL;
  endfunction

  // Codes that the expected level allows, two of them near a boundary
  task automatic allowed_codes(input real level, output int low, output int high, output bit near);
    int nearest = $rtoi($floor(level + 0.5));
    near = $abs(level - nearest) < CODE_BAND;
    if (near) begin
      low  = clip(nearest - 1);
      high = clip(nearest);
    end else begin
      low  = clip($rtoi($floor(level)));
      high = low;
    end
  endtask

  // JUDGING A READING
  // Called at the falling edge where VALID is high. With sat_expected the detector is
  // meant to trip in the last integration clocks, which leaves the window whole.
  task automatic judge(input string name, input bit sat_expected);
    int  low [0:1], codes [0:1], low_code, high_code;
    bit  near, codes_pass;
    real lsb = core.vdda / 1024.0;
    real tolerance;

    expect_reading(tone_slow, tone_amplitude, tone_offset, tone_phase, int_rise_time);
    readings++;

    if (!sat_expected && expected_drop > core.sat_threshold - SAT_MARGIN) begin
      $display("%s: the IF nodes drop %.3f V against a threshold of %.3f V, codes not judged",
               name, expected_drop, core.sat_threshold);
      if (expected_drop > core.sat_threshold + SAT_MARGIN)
        check(OVF === 1'b1, $sformatf("%s: OVF %b with the IF nodes past the threshold", name, OVF));
      return;
    end

    codes[0]   = CODE_I;
    codes[1]   = CODE_Q;
    codes_pass = 1'b1;
    for (int path = 0; path < 2; path++) begin
      // Icarus 13 crashes on an output bound to an element of an automatic array, so the
      // codes come back through scalars.
      allowed_codes(expected_level[path], low_code, high_code, near);
      low[path] = low_code;
      if (near) begin
        boundary_codes++;
        $display("%s: %s level %.4f lies within %.2f LSB of a boundary, %0d or %0d accepted",
                 name, path ? "Q" : "I", expected_level[path], CODE_BAND, low_code, high_code);
      end
      if ($isunknown(path ? CODE_Q : CODE_I) || codes[path] < low_code || codes[path] > high_code)
        codes_pass = 1'b0;
    end
    check(codes_pass, $sformatf("%s: codes %0d %0d, expected %0d %0d from levels %.4f %.4f",
                                name, CODE_I, CODE_Q, low[0], low[1], expected_level[0], expected_level[1]));

    if (sat_expected)
      check(OVF === 1'b1, $sformatf("%s: OVF %b", name, OVF));
    else if (codes_pass)
      check(OVF === beyond(CODE_I, CODE_Q), $sformatf("%s: OVF %b for codes %0d %0d", name, OVF, CODE_I, CODE_Q));
    else
      check(OVF === beyond(low[0], low[1]),
            $sformatf("%s: OVF %b for expected codes %0d %0d", name, OVF, low[0], low[1]));

    check(first_seen, $sformatf("%s: no CLKC rise in the conversion", name));
    if (first_seen)
      for (int path = 0; path < 2; path++) begin
        tolerance = TOP_TOLERANCE * (($abs(expected_top[path]) > lsb) ? $abs(expected_top[path]) : lsb);
        check($abs(first_top[path] - expected_top[path]) <= tolerance,
              $sformatf("%s: %s top plate %.9e V at the first decision, expected %.9e V",
                        name, path ? "Q" : "I", first_top[path], expected_top[path]));
      end
  endtask

  // READING
  // Inputs change on falling edges, and START is high for one rising edge, where
  // start_reading returns.
  task automatic set_tone(input bit slow, input real amplitude, input real offset, input real phase);
    FW_SEL       = slow;
    rf_amplitude = amplitude;
    rf_offset    = offset;
    rf_phase     = phase;
  endtask

  task automatic start_reading(input bit slow, input real amplitude, input real offset, input real phase);
    @(negedge CLK);
    set_tone(slow, amplitude, offset, phase);
    repeat (2) @(negedge CLK);
    START = 1'b1;
    START <= #(PERIOD) 1'b0;
    @(posedge CLK);
  endtask

  // A hung controller is reset so that the next case can run.
  task automatic recover;
    RST_N = 1'b0;
    repeat (3) @(negedge CLK);
    RST_N = 1'b1;
    repeat (3) @(negedge CLK);
  endtask

  task automatic wait_valid(input string name, output bit arrived);
    int clocks = 0;
    @(negedge CLK);
    while (VALID !== 1'b1 && clocks < READING_LIMIT) begin
      @(negedge CLK);
      clocks++;
    end
    arrived = (VALID === 1'b1);
    check(arrived, $sformatf("%s: no VALID within %0d clocks", name, READING_LIMIT));
    if (!arrived) recover();
  endtask

  task automatic finish_reading(input string name, input bit sat_expected);
    bit arrived;
    wait_valid(name, arrived);
    if (arrived) judge(name, sat_expected);
  endtask

  task automatic reading(input bit slow, input real amplitude, input real offset, input real phase,
                         input string name);
    start_reading(slow, amplitude, offset, phase);
    finish_reading(name, 1'b0);
  endtask

  // KNOWN TONES
  real on_lo_amplitudes [0:3] = '{0.01, 0.1, 0.2, 0.25};
  real on_lo_phases [0:3]     = '{0.0, 98.0, 225.0, 300.0};
  real off_lo_bins [0:6]      = '{2.5, -2.5, 0.25, -0.5, 1.0, 1.5, 7.3};  // offsets in window rates

  task automatic known_tones(input bit slow);
    string mode = mode_name(slow);

    reading(slow, 0.0, 0.0, 0.0, $sformatf("%s mode, no input", mode));
    for (int a = 0; a < 4; a++)
      for (int p = 0; p < 4; p++)
        reading(slow, on_lo_amplitudes[a], 0.0, on_lo_phases[p],
                $sformatf("%s mode, on-LO %.2f V at %.0f degrees", mode, on_lo_amplitudes[a], on_lo_phases[p]));
    for (int b = 0; b < 7; b++)
      reading(slow, 0.2, off_lo_bins[b] * window_rate(slow), 40.0 * b + 15.0,
              $sformatf("%s mode, 0.2 V at %.4f MHz off the LO", mode, off_lo_bins[b] * window_rate(slow) * 1.0e-6));
  endtask

  // OVERDRIVE
  // The smallest listed amplitude whose ideal codes lie beyond the controller's level,
  // with a tenth to spare, at all three phases
  real overdrive_amplitudes [0:5] = '{0.25, 0.3, 0.4, 0.6, 1.0, 1.5};

  task automatic overdrive(input bit slow);
    real   chosen = -1.0;
    int    low_i, high_i, low_q, high_q, power;
    bit    near, enough;
    string mode = mode_name(slow);

    for (int a = 0; a < 6 && chosen < 0.0; a++) begin
      enough = 1'b1;
      for (int phase = 0; phase <= 90; phase += 45) begin
        expect_reading(slow, overdrive_amplitudes[a], 0.0, phase, 0.0);
        allowed_codes(expected_level[0], low_i, high_i, near);
        allowed_codes(expected_level[1], low_q, high_q, near);
        power = (low_i - 128) * (low_i - 128) + (low_q - 128) * (low_q - 128);
        if (power <= 1.1 * dut.OVERLOAD_LEVEL || expected_drop > core.sat_threshold - SAT_MARGIN)
          enough = 1'b0;
      end
      if (enough) chosen = overdrive_amplitudes[a];
    end
    check(chosen > 0.0,
          $sformatf("%s mode: no listed amplitude reads beyond the level of %0d", mode, dut.OVERLOAD_LEVEL));
    if (chosen < 0.0) return;

    $display("%s mode: overdrive of %.2f V against a level of %0d LSB^2", mode, chosen, dut.OVERLOAD_LEVEL);
    for (int phase = 0; phase <= 90; phase += 45) begin
      string name = $sformatf("%s mode, overdrive at %0d degrees", mode, phase);
      reading(slow, chosen, 0.0, phase, name);
      check(OVF === 1'b1, $sformatf("%s: OVF %b", name, OVF));
    end
  endtask

  // START DURING A READING
  // A START sampled k clocks after the one that began the reading reaches the sequencer
  // at k + 2, where it sees RESET up to 6, INTEGRATE up to N + 6, CONVERT up to N + 16
  // and DONE at N + 17. Only the last starts a second reading.
  task automatic restart_case(input bit slow, input int k, input string where);
    int    n = window_clocks(slow);
    bit    second = (k + 2 == n + 17);
    string name = $sformatf("%s mode, START again at clock %0d (%s)", mode_name(slow), k, where);
    int    valid_start, int_start;

    start_reading(slow, 0.2, 0.0, 98.0);
    valid_start = valid_pulses;
    int_start   = int_rises;

    // The second pulse is centred on the k-th rising edge, clear of the first one's fall.
    repeat (k - 1) @(posedge CLK);
    #(0.75 * PERIOD) START = 1'b1;
    @(posedge CLK);
    #(0.25 * PERIOD) START = 1'b0;

    finish_reading(name, 1'b0);
    if (second) begin
      @(negedge CLK);
      rf_phase = 200.0;
      finish_reading({name, ", second reading"}, 1'b0);
    end

    repeat (n + 40) @(negedge CLK);
    check(valid_pulses - valid_start == (second ? 2 : 1),
          $sformatf("%s: %0d VALID pulses", name, valid_pulses - valid_start));
    check(int_rises - int_start == (second ? 2 : 1),
          $sformatf("%s: %0d integrations", name, int_rises - int_start));
    check(RS_N === 1'b0 && INT === 1'b0, $sformatf("%s: not idle afterwards", name));
  endtask

  task automatic restarts(input bit slow);
    int n = window_clocks(slow);
    restart_case(slow, 1, "reset");
    restart_case(slow, 4, "reset");
    restart_case(slow, 5, "integration");
    restart_case(slow, n / 2, "integration");
    restart_case(slow, n + 4, "integration");
    restart_case(slow, n + 5, "conversion");
    restart_case(slow, n + 10, "conversion");
    restart_case(slow, n + 14, "conversion");
    restart_case(slow, n + 15, "done");
  endtask

  // BACK-TO-BACK READINGS
  // START stays high, and each tone is set while the previous reading is in DONE or
  // RESET, with the IF nodes held at VDDA. Strong and empty tones alternate, so charge
  // left over from a reading would move the next one.
  real chain_amplitudes [0:5] = '{0.3, 0.0, 0.2, 0.05, 0.3, 0.0};
  real chain_bins [0:5]       = '{0.0, 0.0, 2.5, 0.0, -1.0, 0.0};
  real chain_phases [0:5]     = '{30.0, 0.0, 98.0, 200.0, 250.0, 0.0};

  task automatic back_to_back(input bit slow);
    int    valid_start;
    string mode = mode_name(slow);

    @(negedge CLK);
    set_tone(slow, chain_amplitudes[0], chain_bins[0] * window_rate(slow), chain_phases[0]);
    repeat (2) @(negedge CLK);
    valid_start = valid_pulses;
    START = 1'b1;
    for (int index = 0; index < 6; index++) begin
      finish_reading($sformatf("%s mode, back-to-back reading %0d", mode, index), 1'b0);
      if (index < 5) begin
        // Odd readings take their tone one clock later, in RESET
        if (index % 2 == 1) @(negedge CLK);
        set_tone(slow, chain_amplitudes[index + 1], chain_bins[index + 1] * window_rate(slow), chain_phases[index + 1]);
        // START is two flops late, so dropping it here still begins the last reading.
        if (index == 4) START = 1'b0;
      end
    end
    START = 1'b0;
    repeat (window_clocks(slow) + 40) @(negedge CLK);
    check(valid_pulses - valid_start == 6,
          $sformatf("%s mode, back-to-back: %0d VALID pulses for 6 readings", mode, valid_pulses - valid_start));
  endtask

  // SATURATION IN THE LAST INTEGRATION CLOCKS
  // With no input the lowest IF node falls by if_current * t / ctot plus half the quiet
  // difference, which the chop brings back near zero at the end of the window. The
  // threshold is set to that drop at the wanted time, so the detector trips within a tick
  // after it.
  function automatic real quiet_difference(input int mode, input int path, input real half_seconds,
                                           input real seconds);
    real rate = core.leak[mode][path] / core.ctot;
    real quiet = core.quiet[mode][path];
    if (seconds <= half_seconds)
      return quiet * held_integral(rate, seconds) / core.ctot;
    return (quiet * held_integral(rate, half_seconds) * $exp(-rate * (seconds - half_seconds))
            - quiet * held_integral(rate, seconds - half_seconds)) / core.ctot;
  endfunction

  task automatic late_sat(input bit slow);
    int    mode = slow ? 1 : 0;
    int    n = window_clocks(slow);
    real   saved = core.sat_threshold;
    real   half_seconds = 0.5 * n * PERIOD * 1.0e-9;
    real   lead, seconds, difference, threshold;
    string name;

    for (int halves = 3; halves > 0; halves -= 2) begin
      lead       = 0.5 * halves;
      name       = $sformatf("%s mode, SAT %.1f clocks before EN_N", mode_name(slow), lead);
      seconds    = (n - lead) * PERIOD * 1.0e-9;
      difference = 0.0;
      for (int path = 0; path < 2; path++)
        if ($abs(quiet_difference(mode, path, half_seconds, seconds)) > difference)
          difference = $abs(quiet_difference(mode, path, half_seconds, seconds));
      threshold  = core.if_current[mode] * seconds / core.ctot + 0.5 * difference;
      core.sat_threshold = threshold;
      start_reading(slow, 0.0, 0.0, 0.0);
      finish_reading(name, 1'b1);
      core.sat_threshold = saved;
      $display("%s: threshold %.6f V", name, threshold);
    end
    reading(slow, 0.0, 0.0, 0.0, $sformatf("%s mode, threshold restored", mode_name(slow)));
    check(OVF === 1'b0, $sformatf("%s mode: OVF %b after the threshold was restored", mode_name(slow), OVF));
  endtask

  // RESET AT EVERY CLOCK
  // RST_N falls a quarter clock after the k-th rising edge of a reading (0 samples START)
  // and is held for one clock. The outputs must sit at their reset values while it is
  // low, and a full reading with a tone that changes from trial to trial must follow.
  task automatic reset_case(input bit slow, input int k);
    string name = $sformatf("%s mode, reset at clock %0d", mode_name(slow), k);
    int    unknown_start = unknown_edges;

    start_reading(slow, 0.2, 0.0, 98.0);
    repeat (k) @(posedge CLK);
    #(0.25 * PERIOD) RST_N = 1'b0;
    #0.001 check(outputs === RESET_OUTPUTS, $sformatf("%s: outputs %h as RST_N fell", name, outputs));
    @(negedge CLK);
    check(outputs === RESET_OUTPUTS, $sformatf("%s: outputs %h at the falling edge", name, outputs));
    @(posedge CLK);
    check(outputs === RESET_OUTPUTS, $sformatf("%s: outputs %h at the rising edge", name, outputs));
    #(0.25 * PERIOD) RST_N = 1'b1;
    repeat (4) @(negedge CLK);
    check(outputs === RESET_OUTPUTS, $sformatf("%s: outputs %h idle after release", name, outputs));

    reading(slow, 0.15, (k % 3 == 0) ? 2.5 * window_rate(slow) : 0.0, (53 * k) % 360, name);
    check(unknown_edges == unknown_start, $sformatf("%s: %0d clock edges with unknown outputs", name,
                                                    unknown_edges - unknown_start));
  endtask

  // SEQUENCE
  initial begin
    #1 RST_N = 1'b0;
    repeat (3) @(negedge CLK);
    RST_N = 1'b1;
    repeat (3) @(negedge CLK);
    monitoring = 1'b1;
    $display("overload level %0d LSB^2, saturation threshold %.3f V", dut.OVERLOAD_LEVEL, core.sat_threshold);

    for (int slow = 0; slow < 2; slow++) known_tones(slow[0]);
    for (int slow = 0; slow < 2; slow++) overdrive(slow[0]);
    for (int slow = 0; slow < 2; slow++) restarts(slow[0]);
    for (int slow = 0; slow < 2; slow++) back_to_back(slow[0]);
    for (int slow = 0; slow < 2; slow++) late_sat(slow[0]);

    // A reading is N + 18 clocks from START to VALID low.
    for (int slow = 0; slow < 2; slow++)
      for (int k = 0; k < window_clocks(slow[0]) + 18; k++)
        reset_case(slow[0], k);

    monitoring = 1'b0;
    check(unknown_edges == 0, $sformatf("%0d clock edges with unknown outputs", unknown_edges));
    $display("%0d codes within %.2f LSB of a boundary", boundary_codes, CODE_BAND);
    $display("model_readings = %0d", readings);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

// Real-number model of the sensor's analog core as the controller sees it.

`timescale 1ns / 1ps

module sensor_core_model (
    input  logic [30:0] T,
    input  logic        INT,
    input  logic        INTH,
    input  logic        CHOP,
    input  logic        RS_N,
    input  logic        EN_N,
    input  logic        BIF,
    input  logic [7:0]  DI,
    input  logic [7:0]  DQ,
    input  logic        CLKC,
    output logic        CMPI = 1'b0,
    output logic        CMPQ = 1'b0,
    output logic        SAT = 1'b0,
    input  real         rf_amplitude,  // V, open-circuit source amplitude
    input  real         rf_offset,     // Hz, tone less LO
    input  real         rf_phase,      // degrees
    output real         if_i,
    output real         if_q,
    output real         top_i,
    output real         top_q
);

  localparam real PI           = 3.14159265358979323846;
  localparam int  CODES        = 32;
  localparam int  LEVEL_LIMIT  = 64;
  localparam int  WORD_LIMIT   = 8;

  // Slots of the parameter items, one per key and index
  localparam int LO_SLOT       = 0;
  localparam int VDDA_SLOT     = 1;
  localparam int CTOT_SLOT     = 2;
  localparam int BETA_SLOT     = 3;
  localparam int DELAY_SLOT    = 4;
  localparam int SAT_SLOT      = 5;
  localparam int OFFSET_SLOT   = 6;    // + path
  localparam int CURRENT_SLOT  = 8;    // + mode
  localparam int QUIET_SLOT    = 10;   // + 2 * mode + path
  localparam int FEED_SLOT     = 14;   // + 2 * mode + path
  localparam int SLICE_SLOT    = 18;   // + 64 * mode + 32 * path + code
  localparam int GATE_SLOT     = 146;  // + 32 * mode + code
  localparam int LEAK_SLOT     = 210;  // + 2 * mode + path
  localparam int SLOTS         = 214;

  // PARAMETERS
  real lo_frequency, vdda, ctot, beta, comparator_delay, sat_threshold;
  real comparator_offset [0:1];                 // path
  real if_current [0:1];                        // mode
  real quiet [0:1][0:1];                        // mode, path
  real leak [0:1][0:1];                         // mode, path
  real feedthrough_re [0:1][0:1], feedthrough_im [0:1][0:1];
  real slice_re [0:1][0:1][0:CODES-1], slice_im [0:1][0:1][0:CODES-1];
  real gate_gain [0:1][0:CODES-1];              // mode, code
  real level_amplitude [0:1][0:LEVEL_LIMIT-1];  // mode, level
  real level_re [0:1][0:LEVEL_LIMIT-1], level_im [0:1][0:LEVEL_LIMIT-1];
  int  levels [0:1] = '{0, 0};
  bit  mode_given [0:1] = '{1'b0, 1'b0};
  bit  modes_read = 1'b0;
  bit  loaded = 1'b0;

  // PARAMETER FILE
  string parameter_path;
  int    line_number;
  int    seen [0:SLOTS-1];
  string words [0:WORD_LIMIT-1];
  int    word_count;

  function automatic string slot_name(input int slot);
    string path_names = "iq";
    int    index;
    case (slot)
      LO_SLOT:    return "lo_frequency";
      VDDA_SLOT:  return "vdda";
      CTOT_SLOT:  return "ctot";
      BETA_SLOT:  return "beta";
      DELAY_SLOT: return "comparator_delay";
      SAT_SLOT:   return "sat_threshold";
      default: ;
    endcase
    if (slot < CURRENT_SLOT)
      return $sformatf("comparator_offset %c", path_names[slot - OFFSET_SLOT]);
    if (slot < QUIET_SLOT)
      return $sformatf("if_current %0d", slot - CURRENT_SLOT);
    if (slot < FEED_SLOT) begin
      index = slot - QUIET_SLOT;
      return $sformatf("quiet %0d %c", index / 2, path_names[index % 2]);
    end
    if (slot < SLICE_SLOT) begin
      index = slot - FEED_SLOT;
      return $sformatf("feedthrough %0d %c", index / 2, path_names[index % 2]);
    end
    if (slot < GATE_SLOT) begin
      index = slot - SLICE_SLOT;
      return $sformatf("slice_gain %0d %c %0d", index / 64, path_names[(index / 32) % 2], index % 32);
    end
    if (slot < LEAK_SLOT) begin
      index = slot - GATE_SLOT;
      return $sformatf("gate_gain %0d %0d", index / 32, index % 32);
    end
    index = slot - LEAK_SLOT;
    return $sformatf("leak %0d %c", index / 2, path_names[index % 2]);
  endfunction

  // Mode of a mode-indexed slot, or -1
  function automatic int slot_mode(input int slot);
    if (slot >= CURRENT_SLOT && slot < QUIET_SLOT) return slot - CURRENT_SLOT;
    if (slot >= QUIET_SLOT && slot < SLICE_SLOT)   return ((slot - QUIET_SLOT) % 4) / 2;
    if (slot >= SLICE_SLOT && slot < GATE_SLOT)    return (slot - SLICE_SLOT) / 64;
    if (slot >= GATE_SLOT && slot < LEAK_SLOT)     return (slot - GATE_SLOT) / 32;
    if (slot >= LEAK_SLOT)                         return (slot - LEAK_SLOT) / 2;
    return -1;
  endfunction

  task automatic fail(input string message);
    $fatal(1, "%s line %0d: %s", parameter_path, line_number, message);
  endtask

  task automatic claim(input int slot);
    if (seen[slot] != 0)
      fail($sformatf("%s given twice", slot_name(slot)));
    seen[slot] = 1;
  endtask

  `include "text_fields.svh"

  task automatic expect_words(input int count);
    if (word_count != count)
      fail($sformatf("%s takes %0d items, not %0d", words[0], count - 1, word_count - 1));
  endtask


  task automatic mode_index(input int position, output int mode);
    if (words[position] == "0")      mode = 0;
    else if (words[position] == "1") mode = 1;
    else fail($sformatf("mode %s is not 0 or 1", words[position]));
  endtask

  task automatic path_index(input int position, output int path);
    if (words[position] == "i")      path = 0;
    else if (words[position] == "q") path = 1;
    else fail($sformatf("path %s is not i or q", words[position]));
  endtask

  task automatic code_index(input int position, output int code);
    string text = words[position];
    if (text.len() < 1 || text.len() > 2 || !is_digit(text[0]) || (text.len() == 2 && !is_digit(text[1])))
      fail($sformatf("code %s is not a whole number", text));
    code = text.atoi();
    if (code >= CODES)
      fail($sformatf("code %0d is beyond %0d", code, CODES - 1));
  endtask

  function automatic int scalar_slot(input string key);
    if (key == "lo_frequency")     return LO_SLOT;
    if (key == "vdda")             return VDDA_SLOT;
    if (key == "ctot")             return CTOT_SLOT;
    if (key == "beta")             return BETA_SLOT;
    if (key == "comparator_delay") return DELAY_SLOT;
    if (key == "sat_threshold")    return SAT_SLOT;
    return -1;
  endfunction

  // Icarus takes no strings in a case statement, so the keys are matched with if.
  task automatic parse_line;
    string key = words[0];
    int    slot = scalar_slot(key);
    int    mode, path, code;
    real   value, imaginary;
    if (slot >= 0) begin
      expect_words(2);
      number(1, value);
      claim(slot);
      case (slot)
        LO_SLOT:    lo_frequency     = value;
        VDDA_SLOT:  vdda             = value;
        CTOT_SLOT:  ctot             = value;
        BETA_SLOT:  beta             = value;
        DELAY_SLOT: comparator_delay = value;
        default:    sat_threshold    = value;
      endcase
    end else if (key == "comparator_offset") begin
      expect_words(3);
      path_index(1, path);
      number(2, value);
      claim(OFFSET_SLOT + path);
      comparator_offset[path] = value;
    end else if (key == "if_current") begin
      expect_words(3);
      mode_index(1, mode);
      number(2, value);
      claim(CURRENT_SLOT + mode);
      if_current[mode] = value;
    end else if (key == "quiet") begin
      expect_words(4);
      mode_index(1, mode);
      path_index(2, path);
      number(3, value);
      claim(QUIET_SLOT + 2 * mode + path);
      quiet[mode][path] = value;
    end else if (key == "leak") begin
      expect_words(4);
      mode_index(1, mode);
      path_index(2, path);
      number(3, value);
      if (value < 0.0)
        fail("a leak conductance must not be negative");
      claim(LEAK_SLOT + 2 * mode + path);
      leak[mode][path] = value;
    end else if (key == "feedthrough") begin
      expect_words(5);
      mode_index(1, mode);
      path_index(2, path);
      number(3, value);
      number(4, imaginary);
      claim(FEED_SLOT + 2 * mode + path);
      feedthrough_re[mode][path] = value;
      feedthrough_im[mode][path] = imaginary;
    end else if (key == "slice_gain") begin
      expect_words(6);
      mode_index(1, mode);
      path_index(2, path);
      code_index(3, code);
      number(4, value);
      number(5, imaginary);
      if (code == 0 && (value != 0.0 || imaginary != 0.0))
        fail("slice_gain at code 0 must be 0 0");
      claim(SLICE_SLOT + 64 * mode + 32 * path + code);
      slice_re[mode][path][code] = value;
      slice_im[mode][path][code] = imaginary;
    end else if (key == "gate_gain") begin
      expect_words(4);
      mode_index(1, mode);
      code_index(2, code);
      number(3, value);
      claim(GATE_SLOT + 32 * mode + code);
      gate_gain[mode][code] = value;
    end else if (key == "modes") begin
      if (modes_read) fail("modes given twice");
      if (word_count < 2 || word_count > 3) fail("modes takes one or two items");
      for (int position = 1; position < word_count; position++) begin
        mode_index(position, mode);
        if (mode_given[mode]) fail($sformatf("mode %0d listed twice", mode));
        mode_given[mode] = 1'b1;
      end
      modes_read = 1'b1;
    end else if (key == "compression") begin
      expect_words(5);
      mode_index(1, mode);
      number(2, value);
      if (value <= 0.0)
        fail("compression amplitudes must be positive");
      if (levels[mode] > 0 && value <= level_amplitude[mode][levels[mode] - 1])
        fail("compression amplitudes must ascend");
      if (levels[mode] == LEVEL_LIMIT)
        fail($sformatf("compression holds at most %0d levels", LEVEL_LIMIT));
      level_amplitude[mode][levels[mode]] = value;
      number(3, value);
      number(4, imaginary);
      if (value * value + imaginary * imaginary <= 0.0)
        fail("a compression factor must not be zero");
      level_re[mode][levels[mode]] = value;
      level_im[mode][levels[mode]] = imaginary;
      levels[mode]++;
    end else begin
      fail($sformatf("unknown key %s", key));
    end
  endtask

  task automatic load_parameters;
    int    file;
    string line;
    if (!$value$plusargs("model_parameters=%s", parameter_path))
      $fatal(1, "sensor_core_model: no +model_parameters=PATH");
    file = $fopen(parameter_path, "r");
    if (file == 0)
      $fatal(1, "sensor_core_model: cannot open %s", parameter_path);

    foreach (seen[slot]) seen[slot] = 0;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      split_line(line);
      if (word_count > 0)
        parse_line();
    end
    $fclose(file);

    if (!modes_read)
      $fatal(1, "%s: modes is missing", parameter_path);
    foreach (seen[slot])
      if (seen[slot] == 0 && (slot_mode(slot) < 0 || mode_given[slot_mode(slot)]))
        $fatal(1, "%s: %s is missing", parameter_path, slot_name(slot));
    for (int mode = 0; mode < 2; mode++)
      if (mode_given[mode] && levels[mode] < 2)
        $fatal(1, "%s: compression of mode %0d has %0d levels, at least 2 are needed", parameter_path, mode, levels[mode]);
    if (ctot <= 0.0)
      $fatal(1, "%s: ctot must be positive", parameter_path);
    $display("sensor_core_model: %s, lo_frequency %.6e Hz", parameter_path, lo_frequency);
  endtask

  // COMPRESSION
  // The factor is 1 below the first level. Between levels its magnitude is linear in dB
  // against the amplitude in dB and its phase is linear, and the last step is carried on.
  task automatic compression_at(input int mode, input real amplitude, output real factor_re, output real factor_im);
    int  low;
    real position, magnitude_low, magnitude_high, phase_low, phase_high, magnitude, phase;
    if (amplitude <= level_amplitude[mode][0]) begin
      factor_re = level_re[mode][0];
      factor_im = level_im[mode][0];
      return;
    end
    low = 0;
    while (low < levels[mode] - 2 && amplitude > level_amplitude[mode][low + 1])
      low++;
    position       = $ln(amplitude / level_amplitude[mode][low]) / $ln(level_amplitude[mode][low + 1] / level_amplitude[mode][low]);
    magnitude_low  = $ln($sqrt(level_re[mode][low] ** 2 + level_im[mode][low] ** 2));
    magnitude_high = $ln($sqrt(level_re[mode][low + 1] ** 2 + level_im[mode][low + 1] ** 2));
    phase_low      = $atan2(level_im[mode][low], level_re[mode][low]);
    phase_high     = $atan2(level_im[mode][low + 1], level_re[mode][low + 1]);
    magnitude      = $exp(magnitude_low + position * (magnitude_high - magnitude_low));
    phase          = phase_low + position * (phase_high - phase_low);
    factor_re      = magnitude * $cos(phase);
    factor_im      = magnitude * $sin(phase);
  endtask

  // TRANSCONDUCTANCE PER CODE
  // G(c) = feedthrough + slice_gain(c) * D(gate_gain(c) * A), for every mode given
  real gain_re [0:1][0:1][0:CODES-1], gain_im [0:1][0:1][0:CODES-1];
  real gain_amplitude;
  bit  gain_ready = 1'b0;

  task automatic update_gains(input real amplitude);
    real factor_re, factor_im;
    for (int mode = 0; mode < 2; mode++)
      if (mode_given[mode])
        for (int code = 0; code < CODES; code++) begin
          compression_at(mode, gate_gain[mode][code] * amplitude, factor_re, factor_im);
          for (int path = 0; path < 2; path++) begin
            gain_re[mode][path][code] = feedthrough_re[mode][path]
                                        + slice_re[mode][path][code] * factor_re - slice_im[mode][path][code] * factor_im;
            gain_im[mode][path][code] = feedthrough_im[mode][path]
                                        + slice_re[mode][path][code] * factor_im + slice_im[mode][path][code] * factor_re;
          end
        end
    gain_amplitude = amplitude;
    gain_ready     = 1'b1;
  endtask

  // HELD INPUTS
  // An interval is integrated with the inputs as they were at its start.
  real last_time;
  bit  held_running, held_integrating, held_enabled;
  int  held_code, held_mode;
  real held_sign, held_amplitude, held_offset, held_phase;

  task automatic hold_inputs;
    held_running     = (RS_N === 1'b1);
    held_integrating = (INT === 1'b1);
    held_mode        = (INTH === 1'b1) ? 0 : 1;
    held_sign        = (CHOP === 1'b1) ? -1.0 : 1.0;
    held_code        = $isunknown(T) ? 0 : $countones(T);
    held_amplitude   = rf_amplitude;
    held_offset      = rf_offset;
    held_phase       = rf_phase;
    if (!gain_ready || held_amplitude != gain_amplitude)
      update_gains(held_amplitude);
  endtask

  // IF NODES
  real node_p [0:1], node_n [0:1];        // path
  real sampled_p [0:1], sampled_n [0:1];  // at the rise of EN_N

  // INTEGRATION
  // Each path's IF difference decays through the leak g of its nodes, so over an interval
  // dV = dV e^(-a T) + (Re{G A e^(j phi) E} + s quiet (1 - e^(-a T)) / a) / ctot, with a = g / ctot,
  // T = tb - ta and E = (e^(j w tb) - e^(-a T) e^(j w ta)) / (a + j w). The common-mode drop
  // falls by if_current T / ctot on both nodes.
  task automatic integrate(input real start, input real stop);
    real span = stop - start;
    real w = 2.0 * PI * held_offset;
    real phi = held_phase * PI / 180.0;
    real rate, decay, e_re, e_im, denominator, numerator_re, numerator_im, hold;
    real source_re, source_im, drive_re, drive_im, charge, difference, common, middle;
    source_re = held_amplitude * $cos(phi);
    source_im = held_amplitude * $sin(phi);
    common    = -if_current[held_mode] * span / ctot;
    for (int path = 0; path < 2; path++) begin
      // A leak that moves the difference by under 1e-9 in the interval is taken as none,
      // because 1 - e^(-aT) loses its digits there.
      rate  = leak[held_mode][path] / ctot;
      if (rate * span < 1.0e-9) rate = 0.0;
      decay = $exp(-rate * span);
      hold  = (rate == 0.0) ? span : (1.0 - decay) / rate;
      if (rate == 0.0 && w == 0.0) begin
        e_re = span;
        e_im = 0.0;
      end else if (rate == 0.0) begin
        // the same value as the general form, kept free of cancellation at small offsets
        e_re = $cos(0.5 * w * (start + stop)) * 2.0 * $sin(0.5 * w * span) / w;
        e_im = $sin(0.5 * w * (start + stop)) * 2.0 * $sin(0.5 * w * span) / w;
      end else begin
        numerator_re = $cos(w * stop) - decay * $cos(w * start);
        numerator_im = $sin(w * stop) - decay * $sin(w * start);
        denominator  = rate * rate + w * w;
        e_re = (numerator_re * rate + numerator_im * w) / denominator;
        e_im = (numerator_im * rate - numerator_re * w) / denominator;
      end
      drive_re   = gain_re[held_mode][path][held_code] * source_re - gain_im[held_mode][path][held_code] * source_im;
      drive_im   = gain_re[held_mode][path][held_code] * source_im + gain_im[held_mode][path][held_code] * source_re;
      charge     = drive_re * e_re - drive_im * e_im + held_sign * quiet[held_mode][path] * hold;
      middle       = 0.5 * (node_p[path] + node_n[path]) + common;
      difference   = (node_p[path] - node_n[path]) * decay + charge / ctot;
      node_p[path] = middle + 0.5 * difference;
      node_n[path] = middle - 0.5 * difference;
    end
  endtask

  // ADVANCE
  task automatic advance;
    real now, lowest, plate [0:1];
    byte unsigned code [0:1];
    bit  sampling;
    if (!loaded) return;

    now = $realtime * 1.0e-9;
    // INT and INTH change in one time step, so a mode is judged only once time has passed in it.
    if (now > last_time && held_running && held_integrating) begin
      if (!mode_given[held_mode])
        $fatal(1, "sensor_core_model: integration in mode %0d, which %s does not give", held_mode, parameter_path);
      integrate(last_time, now);
    end
    last_time = now;

    sampling     = (EN_N === 1'b1) && !held_enabled;
    held_enabled = (EN_N === 1'b1);
    hold_inputs();

    if (!held_running)
      for (int path = 0; path < 2; path++) begin
        node_p[path] = vdda;
        node_n[path] = vdda;
      end
    if (sampling)
      for (int path = 0; path < 2; path++) begin
        sampled_p[path] = node_p[path];
        sampled_n[path] = node_n[path];
      end

    // TOP PLATES
    code[0] = $isunknown(DI) ? 8'd0 : DI;
    code[1] = $isunknown(DQ) ? 8'd0 : DQ;
    for (int path = 0; path < 2; path++)
      if (EN_N === 1'b1 && BIF === 1'b0)
        plate[path] = beta * ((code[path] - 127.5) * vdda / 1024.0 - (sampled_p[path] - sampled_n[path]));
      else
        plate[path] = 0.0;
    top_i = plate[0];
    top_q = plate[1];
    if_i  = node_p[0] - node_n[0];
    if_q  = node_p[1] - node_n[1];

    // SATURATION DETECTOR
    lowest = node_p[0];
    for (int path = 0; path < 2; path++) begin
      if (node_p[path] < lowest) lowest = node_p[path];
      if (node_n[path] < lowest) lowest = node_n[path];
    end
    SAT = (vdda - lowest > sat_threshold);
  endtask

  // START-UP
  initial begin
    top_i = 0.0;
    top_q = 0.0;
    if_i  = 0.0;
    if_q  = 0.0;
    load_parameters();
    for (int path = 0; path < 2; path++) begin
      node_p[path]    = vdda;
      node_n[path]    = vdda;
      sampled_p[path] = vdda;
      sampled_n[path] = vdda;
    end
    last_time    = $realtime * 1.0e-9;
    held_enabled = (EN_N === 1'b1);
    hold_inputs();
    loaded = 1'b1;
    advance();
  end

  // EVENTS
  always @(T, INT, INTH, CHOP, RS_N, EN_N, BIF, DI, DQ, CLKC, rf_amplitude, rf_offset, rf_phase)
    advance();

  // The tick resolves SAT within 1 ns between control edges. Nothing moves while the
  // nodes are held, so the tick is skipped then.
  always #1
    if (held_running && held_integrating) advance();

  // COMPARATORS
  // Each decision is taken at the rise of CLKC and held by the latch until the next one.
  always @(posedge CLKC)
    if (loaded && CLKC === 1'b1) begin
      CMPI <= #(comparator_delay * 1.0e9) (top_i > comparator_offset[0]);
      CMPQ <= #(comparator_delay * 1.0e9) (top_q > comparator_offset[1]);
    end

endmodule

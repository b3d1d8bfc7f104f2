// Reading sequencer and dual SAR register of the spectrum sensor.

module sensor_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        FW_SEL,
    input  logic        CMPI,
    input  logic        CMPQ,
    input  logic        SAT,
    output logic [30:0] T,
    output logic        INT,
    output logic        INTH,
    output logic        CHOP,
    output logic        RS_N,
    output logic        EN_N,
    output logic        BIF,
    output logic [7:0]  DI,
    output logic [7:0]  DQ,
    output logic        CLKC,
    output logic [7:0]  CODE_I,
    output logic [7:0]  CODE_Q,
    output logic        VALID,
    output logic        OVF
);

  localparam int RESET_CLOCKS   = 4;
  localparam int CONVERT_CLOCKS = 10;
  localparam int CHOP_STEPS     = 16;  // window steps between CHOP toggles
  // A level under 127^2 also flags every code at 0 or 255.
  localparam int OVERLOAD_LEVEL = 5670;  // LSB^2, 75.3 LSB, the model's 1 dB compression point at the fast corner

  typedef enum logic [2:0] {
    IDLE,
    RESET,
    INTEGRATE,
    CONVERT,
    DONE
  } state_t;

  // HANN WINDOW TABLE
  function automatic logic [4:0] hann_code(input logic [4:0] step);
    case (step)
      5'd0:  hann_code = 5'd0;
      5'd1:  hann_code = 5'd1;
      5'd2:  hann_code = 5'd2;
      5'd3:  hann_code = 5'd4;
      5'd4:  hann_code = 5'd6;
      5'd5:  hann_code = 5'd8;
      5'd6:  hann_code = 5'd11;
      5'd7:  hann_code = 5'd14;
      5'd8:  hann_code = 5'd17;
      5'd9:  hann_code = 5'd20;
      5'd10: hann_code = 5'd23;
      5'd11: hann_code = 5'd25;
      5'd12: hann_code = 5'd27;
      5'd13: hann_code = 5'd29;
      5'd14: hann_code = 5'd30;
      5'd15: hann_code = 5'd31;
      5'd16: hann_code = 5'd31;
      5'd17: hann_code = 5'd30;
      5'd18: hann_code = 5'd29;
      5'd19: hann_code = 5'd27;
      5'd20: hann_code = 5'd25;
      5'd21: hann_code = 5'd23;
      5'd22: hann_code = 5'd20;
      5'd23: hann_code = 5'd17;
      5'd24: hann_code = 5'd14;
      5'd25: hann_code = 5'd11;
      5'd26: hann_code = 5'd8;
      5'd27: hann_code = 5'd6;
      5'd28: hann_code = 5'd4;
      5'd29: hann_code = 5'd2;
      5'd30: hann_code = 5'd1;
      default: hann_code = 5'd0;
    endcase
  endfunction

  // THERMOMETER ENCODER
  function automatic logic [30:0] thermometer(input logic [4:0] code);
    for (int i = 0; i < 31; i++)
      thermometer[i] = (code > i);
  endfunction

  // RESET SYNCHRONISER
  // RST_N clears every flop at once, and its release is retimed to CLK to
  // avoid a recovery race between the sequencer flops.
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // INPUT SYNCHRONISERS
  logic [1:0] start_pipe, sat_pipe, fw_sel_pipe;
  logic       start_sync, sat_sync, fw_sel_sync;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      start_pipe  <= 2'b00;
      sat_pipe    <= 2'b00;
      fw_sel_pipe <= 2'b00;
    end else begin
      start_pipe  <= {start_pipe[0], START};
      sat_pipe    <= {sat_pipe[0], SAT};
      fw_sel_pipe <= {fw_sel_pipe[0], FW_SEL};
    end

  assign start_sync  = start_pipe[1];
  assign sat_sync    = sat_pipe[1];
  assign fw_sel_sync = fw_sel_pipe[1];

  // SEQUENCER
  state_t     state, state_next;
  logic [6:0] count, count_next;
  logic       slow_window, slow_window_next;  // 250 kHz mode, held for the reading
  logic [6:0] last_integrate;
  logic [4:0] step_next;

  assign last_integrate = slow_window ? 7'd127 : 7'd63;

  always_comb begin
    state_next       = state;
    count_next       = count + 7'd1;
    slow_window_next = slow_window;

    case (state)
      IDLE, DONE: begin
        count_next = 7'd0;
        if (start_sync) begin
          state_next       = RESET;
          slow_window_next = fw_sel_sync;
        end else begin
          state_next = IDLE;
        end
      end

      RESET:
        if (count == 7'(RESET_CLOCKS - 1)) begin
          state_next = INTEGRATE;
          count_next = 7'd0;
        end

      INTEGRATE:
        if (sat_sync || count == last_integrate) begin
          state_next = CONVERT;
          count_next = 7'd0;
        end

      CONVERT:
        if (count == 7'(CONVERT_CLOCKS - 1)) begin
          state_next = DONE;
          count_next = 7'd0;
        end

      default: begin
        state_next = IDLE;
        count_next = 7'd0;
      end
    endcase
  end

  assign step_next = slow_window_next ? count_next[6:2] : count_next[5:1];

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      state       <= IDLE;
      count       <= 7'd0;
      slow_window <= 1'b0;
    end else begin
      state       <= state_next;
      count       <= count_next;
      slow_window <= slow_window_next;
    end

  // ANALOG CONTROLS
  // Every control is registered from the next state so that no decoded
  // glitch reaches a switch driver.
  logic int_rise, int_fall;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      T        <= '0;
      CHOP     <= 1'b0;
      RS_N     <= 1'b0;
      EN_N     <= 1'b0;
      BIF      <= 1'b1;
      int_rise <= 1'b0;
    end else begin
      T        <= (state_next == INTEGRATE) ? thermometer(hann_code(step_next)) : '0;
      CHOP     <= (state_next == INTEGRATE) && ((step_next / CHOP_STEPS) % 2 == 1);
      RS_N     <= (state_next == INTEGRATE) || (state_next == CONVERT);
      EN_N     <= (state_next == CONVERT);
      BIF      <= !((state_next == CONVERT) && (count_next != 7'd0));
      int_rise <= (state_next == INTEGRATE);
    end

  // INT is held half a clock past the rise of EN_N so that the charge is
  // frozen on the top plates before the mirrors are pulled down.
  always_ff @(negedge CLK or negedge reset_n)
    if (!reset_n) int_fall <= 1'b0;
    else          int_fall <= int_rise;

  assign INT  = int_rise | int_fall;
  assign INTH = INT & !slow_window;

  // COMPARATOR CLOCK
  // CLKC is the XOR of a falling-edge toggle and its rising-edge copy, so it
  // is high for the second half of each decision clock and every transition
  // comes from exactly one flop.
  logic decide, clkc_toggle, clkc_copy;

  assign decide = (state == CONVERT) && (count >= 7'd2);

  always_ff @(negedge CLK or negedge reset_n)
    if (!reset_n) clkc_toggle <= 1'b0;
    else          clkc_toggle <= clkc_toggle ^ decide;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) clkc_copy <= 1'b0;
    else          clkc_copy <= clkc_toggle;

  assign CLKC = clkc_toggle ^ clkc_copy;

  // SAR REGISTERS
  // CMPI and CMPQ are not synchronised. They are sampled at the edge that
  // ends CLKC high, when the latch has had half a clock to decide.
  logic [7:0] trial;
  logic [7:0] di_decided, dq_decided;

  assign di_decided = (DI & ~(CMPI ? trial : 8'd0)) | (trial >> 1);
  assign dq_decided = (DQ & ~(CMPQ ? trial : 8'd0)) | (trial >> 1);

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      trial <= '0;
      DI    <= '0;
      DQ    <= '0;
    end else if (state == CONVERT && count == 7'd0) begin
      trial <= 8'b1000_0000;
      DI    <= 8'b1000_0000;
      DQ    <= 8'b1000_0000;
    end else if (decide) begin
      trial <= trial >> 1;
      DI    <= di_decided;
      DQ    <= dq_decided;
    end else if (state != CONVERT) begin
      trial <= '0;
      DI    <= '0;
      DQ    <= '0;
    end

  // OVERLOAD LEVEL
  // Smallest |Q - 128| beyond the level at a given |I - 128|
  function automatic logic [7:0] level_edge(input int distance_i);
    level_edge = '1;
    for (int distance_q = 128; distance_q >= 0; distance_q--)
      if (distance_i * distance_i + distance_q * distance_q > OVERLOAD_LEVEL)
        level_edge = 8'(distance_q);
  endfunction

  // Edges at |I - 128| = 2n, 2n + 1 and 2n + 2
  function automatic logic [64*24-1:0] level_edges();
    for (int n = 0; n < 64; n++)
      level_edges[n*24 +: 24] = {level_edge(2 * n + 2), level_edge(2 * n + 1), level_edge(2 * n)};
  endfunction

  localparam logic [64*24-1:0] LEVEL_EDGES = level_edges();

  // In the last decision clock each code is DI or DQ with the LSB trial kept,
  // or one less with it dropped. Both outcomes are formed from the registers,
  // so CMPI and CMPQ only select one and stay clear of the edge table.
  logic [5:0]  half_i, half_q;  // (|code - 128| - 1) / 2 with the LSB kept
  logic [23:0] edges_i;
  logic [7:0]  edge_kept, edge_dropped, distance_q_kept, distance_q_dropped;
  logic        beyond;

  assign half_i  = DI[7] ? DI[6:1] : ~DI[6:1];
  assign half_q  = DQ[7] ? DQ[6:1] : ~DQ[6:1];
  assign edges_i = LEVEL_EDGES[half_i*24 +: 24];

  assign edge_kept          = edges_i[15:8];
  assign edge_dropped       = DI[7] ? edges_i[7:0] : edges_i[23:16];
  assign distance_q_kept    = {1'b0, half_q, 1'b1};
  assign distance_q_dropped = DQ[7] ? {1'b0, half_q, 1'b0} : {1'b0, half_q, 1'b0} + 8'd2;

  assign beyond = (CMPQ ? distance_q_dropped : distance_q_kept) >= (CMPI ? edge_dropped : edge_kept);

  // RESULTS
  logic overflow;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      overflow <= 1'b0;
      CODE_I   <= '0;
      CODE_Q   <= '0;
      OVF      <= 1'b0;
      VALID    <= 1'b0;
    end else begin
      if (state_next == RESET)
        overflow <= 1'b0;
      else if (sat_sync && (state == INTEGRATE || (state == CONVERT && count < 7'd3)))
        // SAT is two flops late, so a crossing in the last integration clocks
        // still arrives during the first convert clocks.
        overflow <= 1'b1;

      if (state == CONVERT && state_next == DONE) begin
        CODE_I <= di_decided;
        CODE_Q <= dq_decided;
        OVF    <= overflow || beyond;
      end

      VALID <= (state_next == DONE);
    end

endmodule

// vlnggen lists ports in an order of its own, so the module keeps one input vector and one
// output vector. d_cosim connects the most significant bit of each to its first node.
module hokdroop_cal (
    input  logic [4:0]  inputs,
    output logic [20:0] outputs
);

  // set from the threshold sweeps and the regulator bench
  localparam int WAIT_CYCLES = 40;
  localparam int SETTLE_CYCLES = 18;
  localparam int SINK_CYCLES_PER_CODE = 1;
  localparam logic [5:0] OFFSET_NOMINAL = 6'd29;
  localparam logic [4:0] RAIL_NOMINAL = 5'd16;
  localparam logic [1:0] SPAN_NOMINAL = 2'd1;

  // end-point difference and its slope in 1/32 offset step
  localparam int FRACTION_BITS = 5;
  localparam int D_STAR = -27;
  localparam int SLOPE = -21;

  // each end-point difference is quantised to a whole step, which swamps the slope measured
  // over a short first move, so the measured slope needs a first move of this many codes
  localparam int SECANT_MOVE_MIN = 8;

  localparam int CODE_LATENCY = 2;

  localparam logic SLOPE_NEGATIVE = SLOPE < 0;
  localparam logic [11:0] SLOPE_SIZE = 12'(SLOPE < 0 ? -SLOPE : SLOPE);

  // group selections {mcal, ma, mb, mc, mq}
  localparam logic [4:0] SELECT_NONE = 5'b00000;
  localparam logic [4:0] SELECT_LOW_END = 5'b11000;
  localparam logic [4:0] SELECT_HIGH_END = 5'b11110;
  localparam logic [4:0] SELECT_MIDSCALE = 5'b11101;

  typedef enum logic [3:0] {
    START,
    ENDS,
    PREPARE,
    DIVIDE,
    MOVE,
    SINK,
    SETTLE,
    MIDDLE,
    LATENCY,
    FINISHED
  } state_t;

  logic clk, rstn, k1, k8, k15;
  logic [5:0] trim_offset;
  logic [4:0] trim_rail;
  logic [1:0] trim_span;
  logic mcal, ma, mb, mc, mq, sink, valid, done;

  assign {clk, rstn, k1, k8, k15} = inputs;
  assign outputs = {trim_offset, trim_rail, trim_span, mcal, ma, mb, mc, mq, sink, valid, done};
  assign trim_span = SPAN_NOMINAL;

  state_t state;
  logic release_meta, running;
  logic [3:0] step;
  logic [7:0] count;
  logic second_round, restarting;
  logic [5:0] code_low, code_high;
  logic seen_low, seen_middle, seen_high;
  logic [4:0] rail_first;
  logic signed [7:0] difference_first;
  logic [19:0] remainder;
  logic [16:0] shifted;
  logic [5:0] quotient;
  logic negative;
  logic [1:0] digit_index;

  // binary search, a tried bit is kept when x stayed above the threshold
  function automatic logic [5:0] search_step(input logic [5:0] code, input logic [3:0] index,
                                             input logic above);
    logic [5:0] next;
    next = code;
    if (index >= 4'd2 && !above) next[3'd6-3'(index>>1)] = 1'b0;
    if (index < 4'd12) next[3'd5-3'(index>>1)] = 1'b1;
    return next;
  endfunction

  function automatic logic end_code(input logic [5:0] code);
    return code == 6'd0 || code == 6'd63;
  endfunction

  logic [5:0] low_next, high_next, middle_next;

  assign low_next = search_step(code_low, step, seen_low);
  assign high_next = search_step(code_high, step, seen_high);
  assign middle_next = search_step(code_low, step, seen_middle);

  // secant step
  logic signed [7:0] difference, difference_change;
  logic signed [5:0] rail_change;
  logic signed [13:0] error;
  logic [12:0] error_size;
  logic [4:0] rail_change_size;
  logic [11:0] change_size, slope_span;
  logic measured_negative, measured_ok;
  logic [17:0] numerator;
  logic [11:0] denominator;

  assign difference = 8'({2'b00, code_high}) - 8'({2'b00, code_low});
  assign error = 14'(D_STAR) - (14'(difference) <<< FRACTION_BITS);
  assign error_size = error[13] ? 13'(-error) : error[12:0];

  assign rail_change = $signed({1'b0, trim_rail}) - $signed({1'b0, rail_first});
  assign rail_change_size = rail_change[5] ? 5'(-rail_change) : rail_change[4:0];
  assign difference_change = difference - difference_first;
  assign change_size = 12'(difference_change[7] ? 7'(-difference_change) : difference_change[6:0])
                       << FRACTION_BITS;
  assign measured_negative = difference_change[7] != rail_change[5];
  assign slope_span = 12'(SLOPE_SIZE * 12'(rail_change_size));

  // the measured slope is taken only within a factor of two of the designed one
  assign measured_ok = second_round && rail_change_size >= 5'(SECANT_MOVE_MIN) && change_size != 12'd0
                       && measured_negative == SLOPE_NEGATIVE
                       && 13'(slope_span) <= 13'(change_size) << 1
                       && 13'(change_size) <= 13'(slope_span) << 1;

  assign numerator = measured_ok ? 18'(error_size) * 18'(rail_change_size) : 18'(error_size);
  assign denominator = measured_ok ? change_size : SLOPE_SIZE;

  // radix-4 rounding division, quotient = floor((2 numerator + denominator) / (2 denominator))
  logic [19:0] shifted_once, shifted_twice, shifted_thrice, remainder_next;
  logic [1:0] digit;

  assign shifted_once = 20'(shifted);
  assign shifted_twice = shifted_once << 1;
  assign shifted_thrice = shifted_once + shifted_twice;
  assign digit = remainder >= shifted_thrice ? 2'd3 :
                 remainder >= shifted_twice ? 2'd2 :
                 remainder >= shifted_once ? 2'd1 : 2'd0;
  assign remainder_next = digit == 2'd3 ? remainder - shifted_thrice :
                          digit == 2'd2 ? remainder - shifted_twice :
                          digit == 2'd1 ? remainder - shifted_once : remainder;

  // rail move
  logic signed [7:0] rail_target;
  logic [4:0] rail_next, rail_drop, rail_return;

  assign rail_target = negative ? 8'(trim_rail) - 8'(quotient) : 8'(trim_rail) + 8'(quotient);
  assign rail_next = rail_target[7] ? 5'd0 : rail_target > 8'sd31 ? 5'd31 : rail_target[4:0];
  assign rail_drop = trim_rail > rail_next ? trim_rail - rail_next : 5'd0;
  assign rail_return = trim_rail > RAIL_NOMINAL ? trim_rail - RAIL_NOMINAL : 5'd0;

  // an end code means a missing or out-of-range reference or rail
  logic restart;

  assign restart = (state == PREPARE && (end_code(code_low) || end_code(code_high)))
                   || (state == MIDDLE && step == 4'd12 && end_code(middle_next));

  // group selection for the evaluation that follows this rising edge
  logic [4:0] selection;

  assign selection = state == ENDS && step < 4'd12 ? (step[0] ? SELECT_HIGH_END : SELECT_LOW_END) :
                     state == MIDDLE && step < 4'd12 ? SELECT_MIDSCALE : SELECT_NONE;

  // reset release
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      release_meta <= 1'b0;
      running <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      running <= release_meta;
    end
  end

  // the calibration clock lags the capture clock, so decisions are taken on the falling edge
  always_ff @(negedge clk or negedge rstn) begin
    if (!rstn) {seen_low, seen_middle, seen_high} <= 3'b000;
    else {seen_low, seen_middle, seen_high} <= {k1, k8, k15};
  end

  // groups change with the trims, inside the reset pulse that follows the rising edge
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) {mcal, ma, mb, mc, mq} <= SELECT_NONE;
    else {mcal, ma, mb, mc, mq} <= selection;
  end

  // sequence
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      state <= START;
      step <= 4'd0;
      count <= 8'd0;
      second_round <= 1'b0;
      restarting <= 1'b0;
      code_low <= 6'd0;
      code_high <= 6'd0;
      rail_first <= RAIL_NOMINAL;
      difference_first <= 8'sd0;
      remainder <= 20'd0;
      shifted <= 17'd0;
      quotient <= 6'd0;
      negative <= 1'b0;
      digit_index <= 2'd0;
      trim_offset <= OFFSET_NOMINAL;
      trim_rail <= RAIL_NOMINAL;
      sink <= 1'b0;
      valid <= 1'b0;
      done <= 1'b0;
    end else if (!running) begin
      // hold until the release is synchronised; a simulator that starts with enable low sees
      // no reset edge, so this also sets the outputs that the asynchronous reset would
      state <= START;
      count <= 8'd0;
      second_round <= 1'b0;
      restarting <= 1'b0;
      trim_offset <= OFFSET_NOMINAL;
      trim_rail <= RAIL_NOMINAL;
      sink <= 1'b0;
      valid <= 1'b0;
      done <= 1'b0;
    end else begin
      case (state)
        START: begin
          count <= count + 8'd1;
          if (count == 8'(WAIT_CYCLES - 1)) begin
            state <= ENDS;
            step <= 4'd0;
            code_low <= 6'd0;
            code_high <= 6'd0;
          end
        end

        // even steps belong to the low end, odd steps to the high end
        ENDS: begin
          if (!step[0]) begin
            code_low <= low_next;
            if (step < 4'd12) trim_offset <= low_next;
          end else begin
            code_high <= high_next;
            if (step < 4'd12) trim_offset <= high_next;
          end
          step <= step + 4'd1;
          if (step == 4'd13) state <= PREPARE;
        end

        PREPARE: begin
          state <= DIVIDE;
          if (!second_round) begin
            rail_first <= trim_rail;
            difference_first <= difference;
          end
          remainder <= (20'(numerator) << 1) + 20'(denominator);
          shifted <= 17'(denominator) << 5;
          negative <= error[13] != (measured_ok ? measured_negative : SLOPE_NEGATIVE);
          quotient <= 6'd0;
          digit_index <= 2'd2;
        end

        DIVIDE: begin
          // a quotient of 64 or more takes the rail to an end anyway
          if (digit_index == 2'd2 && remainder >= shifted_once << 2) begin
            quotient <= 6'd63;
            state <= MOVE;
          end else begin
            quotient <= {quotient[3:0], digit};
            remainder <= remainder_next;
            shifted <= shifted >> 2;
            digit_index <= digit_index - 2'd1;
            if (digit_index == 2'd0) state <= MOVE;
          end
        end

        MOVE: begin
          trim_rail <= rail_next;
          count <= 8'(SINK_CYCLES_PER_CODE) * 8'(rail_drop);
          sink <= rail_drop != 5'd0;
          if (rail_drop != 5'd0) state <= SINK;
          else state <= SETTLE;
        end

        SINK: begin
          if (count <= 8'd1) begin
            sink <= 1'b0;
            count <= 8'd0;
            restarting <= 1'b0;
            if (restarting) state <= START;
            else state <= SETTLE;
          end else begin
            count <= count - 8'd1;
          end
        end

        SETTLE: begin
          count <= count + 8'd1;
          if (count == 8'(SETTLE_CYCLES - 1)) begin
            count <= 8'd0;
            step <= 4'd0;
            code_low <= 6'd0;
            code_high <= 6'd0;
            second_round <= 1'b1;
            if (second_round) state <= MIDDLE;
            else state <= ENDS;
          end
        end

        // one search on even steps, the odd samples are not used
        MIDDLE: begin
          if (!step[0]) begin
            code_low <= middle_next;
            trim_offset <= middle_next;
          end
          step <= step + 4'd1;
          if (step == 4'd12) begin
            state <= LATENCY;
            count <= 8'd0;
          end
        end

        LATENCY: begin
          count <= count + 8'd1;
          if (count == 8'(CODE_LATENCY - 1)) begin
            valid <= 1'b1;
            done <= 1'b1;
            state <= FINISHED;
          end
        end

        default: ;
      endcase

      if (restart) begin
        if (rail_return != 5'd0) state <= SINK;
        else state <= START;
        restarting <= rail_return != 5'd0;
        sink <= rail_return != 5'd0;
        count <= 8'(SINK_CYCLES_PER_CODE) * 8'(rail_return);
        second_round <= 1'b0;
        trim_offset <= OFFSET_NOMINAL;
        trim_rail <= RAIL_NOMINAL;
      end
    end
  end

endmodule

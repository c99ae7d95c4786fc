// vlnggen lists ports in an order of its own, so the module keeps one input vector and one
// output vector. d_cosim connects the most significant bit of each to its first node.
module hokdroop_cal (
    input  logic [4:0]  inputs,
    output logic [20:0] outputs
);

  // set from the threshold sweeps and the regulator bench
  localparam int WAIT_CYCLES = 40;
  localparam int SINK_CYCLES_PER_CODE = 1;
  localparam logic [5:0] OFFSET_NOMINAL = 6'd29;
  localparam logic [4:0] RAIL_NOMINAL = 5'd16;
  localparam logic [1:0] SPAN_NOMINAL /*verilator public*/ = 2'd1;

  // One span code is worth SPAN_STEP_CODES rail codes. A higher span code narrows the span, so
  // the rail code that restores it rises (SPAN_DIRECTION = 1). The opposite sign is -1.
  localparam int SPAN_STEP_CODES /*verilator public*/ = 18;
  localparam int SPAN_DIRECTION /*verilator public*/ = 1;

  // Waits after a rail move, in cycles after the sink turns off, for moves of 16 or more, 8 to 15,
  // 4 to 7, 2 to 3 and 1 code. The end-point search after the first move needs the comparator rail
  // within 3 mV, the mid-scale search after the second within 1 mV. Each wait is the logic bench
  // regulator model's time for the largest move of its group. The model is fitted to the rail-move
  // deck at ff, where the sink undershoots most and a move up by one code is slowest. Every move of
  // that deck at ff and ss settles by the search's first capture, one cycle after the wait.
  localparam logic [29:0] SETTLE_COARSE_DOWN = {6'd12, 6'd12, 6'd11, 6'd9, 6'd3};
  localparam logic [29:0] SETTLE_COARSE_UP = {6'd17, 6'd13, 6'd12, 6'd11, 6'd8};
  localparam logic [29:0] SETTLE_FINE_DOWN = {6'd18, 6'd18, 6'd17, 6'd15, 6'd9};
  localparam logic [29:0] SETTLE_FINE_UP = {6'd23, 6'd19, 6'd18, 6'd17, 6'd14};

  // end-point difference and its slope in 1/32 offset step
  localparam int FRACTION_BITS = 5;
  localparam int D_STAR = -27;
  localparam int SLOPE = -21;

  localparam int CODE_LATENCY = 2;

  // A second-round error worth more than one span step shows that the first move did not work:
  // its span code was not the one nearest mid-range, because a span step or the slope is far from
  // its designed value or the reference moved, so trims set from it could not be trusted.
  localparam int SPAN_BUDGET = SPAN_STEP_CODES * (SLOPE < 0 ? -SLOPE : SLOPE);

  // rounded quotient by the slope as a product, exact for every error of the six-bit searches
  localparam int SLOPE_SIZE = SLOPE < 0 ? -SLOPE : SLOPE;
  localparam int RECIPROCAL_BITS = 20;
  localparam int RECIPROCAL = ((1 << RECIPROCAL_BITS) + 2 * SLOPE_SIZE - 1) / (2 * SLOPE_SIZE);

  // group selections {mcal, ma, mb, mc, mq}
  localparam logic [4:0] SELECT_NONE = 5'b00000;
  localparam logic [4:0] SELECT_LOW_END = 5'b11000;
  localparam logic [4:0] SELECT_HIGH_END = 5'b11110;
  localparam logic [4:0] SELECT_MIDSCALE = 5'b11101;

  typedef enum logic [3:0] {
    START,
    ENDS,
    AIM,
    MOVE,
    SINK,
    SETTLE,
    MIDDLE,
    LATENCY,
    FINISHED,
    FAILED
  } state_t;

  logic clk, rstn, k1, k8, k15;
  logic [5:0] trim_offset;
  logic [4:0] trim_rail;
  logic [1:0] trim_span;
  logic mcal, ma, mb, mc, mq, sink, valid, done;

  assign {clk, rstn, k1, k8, k15} = inputs;
  assign outputs = {trim_offset, trim_rail, trim_span, mcal, ma, mb, mc, mq, sink, valid, done};

  state_t state;
  logic release_meta, running;
  logic [3:0] step;
  logic [7:0] count;
  logic [5:0] settle;
  logic second_round, restarting;
  logic [5:0] code_low, code_high;
  logic seen_low, seen_middle, seen_high;
  logic [6:0] quotient;
  logic negative, beyond_budget;
  logic [4:0] rail_next;
  logic [1:0] span_next;
  logic clamped;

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

  // a span step alone counts as a one-code move, since its fingers change the array's current
  function automatic logic [5:0] settle_cycles(input logic [4:0] size, input logic upward,
                                               input logic fine, input logic span_moved);
    logic [2:0] index;
    index = size >= 5'd16 ? 3'd4 : size >= 5'd8 ? 3'd3 : size >= 5'd4 ? 3'd2 : size >= 5'd2 ? 3'd1 : 3'd0;
    if (size == 5'd0 && !span_moved) return 6'd0;
    if (fine) return upward ? SETTLE_FINE_UP[6*index+:6] : SETTLE_FINE_DOWN[6*index+:6];
    return upward ? SETTLE_COARSE_UP[6*index+:6] : SETTLE_COARSE_DOWN[6*index+:6];
  endfunction

  logic [5:0] low_next, high_next, middle_next;

  assign low_next = search_step(code_low, step, seen_low);
  assign high_next = search_step(code_high, step, seen_high);
  assign middle_next = search_step(code_low, step, seen_middle);

  // secant step with the designed slope, as {beyond the budget, negative, rail code change}
  function automatic logic [8:0] secant(input logic signed [7:0] difference);
    logic signed [13:0] error;
    logic [12:0] size;
    logic [8:0] change;
    error = 14'(D_STAR) - (14'(difference) <<< FRACTION_BITS);
    size = error[13] ? 13'(-error) : error[12:0];
    change = 9'(((29'(size) << 1) + 29'(SLOPE_SIZE)) * 29'(RECIPROCAL) >> RECIPROCAL_BITS);
    return {int'(size) > SPAN_BUDGET, error[13] != (SLOPE < 0), change > 9'd64 ? 7'd64 : change[6:0]};
  endfunction

  // The step of every difference of the six-bit searches is worked out at elaboration and looked
  // up, because the product above takes more than a cycle at the slow corner.
  function automatic logic [128*9-1:0] secant_steps();
    for (int difference = -64; difference < 64; difference++)
      secant_steps[9*(difference+64)+:9] = secant(8'(difference));
  endfunction

  localparam logic [128*9-1:0] SECANT_STEPS = secant_steps();

  function automatic logic [8:0] secant_step(input logic [6:0] difference);
    return SECANT_STEPS[9*{~difference[6], difference[5:0]}+:9];
  endfunction

  // The high end's last decision only keeps or clears the lowest bit of its code, so the step is
  // looked up for both from the registered codes, and the decision picks one.
  logic [6:0] difference;
  logic [8:0] secant_kept, secant_cleared, secant_final;

  assign difference = 7'(code_high) - 7'(code_low);
  assign secant_kept = secant_step(difference);
  assign secant_cleared = secant_step(difference - 7'd1);
  assign secant_final = seen_high ? secant_kept : secant_cleared;

  // rail code needed at the present span code
  logic signed [8:0] rail_target;

  assign rail_target = negative ? 9'(trim_rail) - 9'(quotient) : 9'(trim_rail) + 9'(quotient);

  // The first move always starts from the nominal trims, so its span choice depends on the
  // quotient alone. The rail codes of successive span codes lie SPAN_STEP_CODES apart, so the one
  // nearest mid-range (15.5) is that of the lowest span code whose rail code is no more than half
  // a span step short of mid-range, coming from the lower span codes.
  logic signed [8:0] first_target;
  logic [1:0] span_choice;
  logic signed [8:0] rail_choice;

  assign first_target = negative ? 9'(RAIL_NOMINAL) - 9'(quotient) : 9'(RAIL_NOMINAL) + 9'(quotient);

  always_comb begin
    int centred;
    centred = SPAN_DIRECTION * (2 * int'(first_target) - 31);
    span_choice = 2'd3;
    for (int code = 2; code >= 0; code--)
      if (centred >= -SPAN_STEP_CODES * (1 + 2 * (code - int'(SPAN_NOMINAL)))) span_choice = 2'(code);
    rail_choice = first_target
                  + 9'(SPAN_DIRECTION * SPAN_STEP_CODES * (int'(span_choice) - int'(SPAN_NOMINAL)));
  end

  // rail move, a second move beyond either end of the rail trim fails the calibration
  logic signed [8:0] rail_goal;
  logic [4:0] rail_move, rail_drop, rail_return;

  assign rail_goal = second_round ? rail_target : rail_choice;
  assign rail_move = trim_rail > rail_next ? trim_rail - rail_next : rail_next - trim_rail;
  assign rail_drop = trim_rail > rail_next ? rail_move : 5'd0;
  assign rail_return = trim_rail > RAIL_NOMINAL ? trim_rail - RAIL_NOMINAL : 5'd0;

  // An end code means a missing or out-of-range reference or rail. The codes are tested once
  // registered, in the cycle after their search, because a search's last decision arrives half a
  // cycle after the edge and the restart reaches most registers.
  logic restart;

  assign restart = (state == AIM && (end_code(code_low) || end_code(code_high)))
                   || (state == LATENCY && count == 8'd0 && end_code(code_low));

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
      settle <= 6'd0;
      second_round <= 1'b0;
      restarting <= 1'b0;
      code_low <= 6'd0;
      code_high <= 6'd0;
      quotient <= 7'd0;
      negative <= 1'b0;
      beyond_budget <= 1'b0;
      rail_next <= RAIL_NOMINAL;
      span_next <= SPAN_NOMINAL;
      clamped <= 1'b0;
      trim_offset <= OFFSET_NOMINAL;
      trim_rail <= RAIL_NOMINAL;
      trim_span <= SPAN_NOMINAL;
      sink <= 1'b0;
      valid <= 1'b0;
      done <= 1'b0;
    end else if (!running) begin
      // hold until the release is synchronised; a simulator that starts with enable low sees
      // no reset edge, so this also sets the outputs that the asynchronous reset would
      state <= START;
      count <= 8'd0;
      settle <= 6'd0;
      second_round <= 1'b0;
      restarting <= 1'b0;
      trim_offset <= OFFSET_NOMINAL;
      trim_rail <= RAIL_NOMINAL;
      trim_span <= SPAN_NOMINAL;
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

          // a change of 64 codes or more takes the rail to an end anyway
          if (step == 4'd13) begin
            {beyond_budget, negative, quotient} <= secant_final;
            state <= AIM;
          end
        end

        // the move is registered here and taken in the next cycle
        AIM: begin
          rail_next <= rail_goal < 9'sd0 ? 5'd0 : rail_goal > 9'sd31 ? 5'd31 : rail_goal[4:0];
          clamped <= rail_goal < 9'sd0 || rail_goal > 9'sd31;
          span_next <= second_round ? trim_span : span_choice;
          if (second_round && beyond_budget) begin
            state <= FAILED;
            done <= 1'b1;
          end else begin
            state <= MOVE;
          end
        end

        MOVE: begin
          trim_rail <= rail_next;
          if (second_round && clamped) begin
            state <= FAILED;
            done <= 1'b1;
          end else begin
            trim_span <= span_next;
            count <= 8'(SINK_CYCLES_PER_CODE) * 8'(rail_drop);
            sink <= rail_drop != 5'd0;
            settle <= settle_cycles(rail_move, trim_rail < rail_next, second_round, span_next != trim_span);
            if (rail_drop != 5'd0) state <= SINK;
            else state <= SETTLE;
          end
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
          settle <= settle - 6'd1;
          if (settle <= 6'd1) begin
            settle <= 6'd0;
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

        // FINISHED and FAILED hold every output until enable falls
        default: ;
      endcase

      if (restart) begin
        if (rail_return != 5'd0) state <= SINK;
        else state <= START;
        restarting <= rail_return != 5'd0;
        sink <= rail_return != 5'd0;
        count <= 8'(SINK_CYCLES_PER_CODE) * 8'(rail_return);
        second_round <= 1'b0;
        done <= 1'b0;
        trim_offset <= OFFSET_NOMINAL;
        trim_rail <= RAIL_NOMINAL;
        trim_span <= SPAN_NOMINAL;
      end
    end
  end

endmodule

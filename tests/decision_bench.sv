`timescale 1ns / 1ps

// Runs the calibration logic on a table of comparator decisions and prints where it stops. The
// table holds {k1, k8, k15} for every group selection, span, rail and offset code, as
// ((selection * 4 + span) * 32 + rail) * 64 + offset, selection 0 to 2 for the low end, the high
// end and mid-scale. A sample's decisions reach the logic one rising edge after it was taken.
module decision_bench;

  localparam logic [4:0] SELECT_LOW_END = 5'b11000;
  localparam logic [4:0] SELECT_HIGH_END = 5'b11110;
  localparam logic [4:0] SELECT_MIDSCALE = 5'b11101;

  logic clk, rstn, k1, k8, k15;
  logic [20:0] outputs;
  logic [2:0] decisions[0:24575];
  logic [2:0] pending;
  string path;
  int cycles, limit;

  hokdroop_cal calibration (
      .inputs ({clk, rstn, k1, k8, k15}),
      .outputs(outputs)
  );

  function automatic logic [2:0] decide(input logic [20:0] state);
    int selection;
    case (state[7:3])
      SELECT_LOW_END: selection = 0;
      SELECT_HIGH_END: selection = 1;
      SELECT_MIDSCALE: selection = 2;
      default: return 3'b000;
    endcase
    return decisions[((selection * 4 + int'(state[9:8])) * 32 + int'(state[14:10])) * 64 + int'(state[20:15])];
  endfunction

  initial begin
    if (!$value$plusargs("table=%s", path)) $fatal(1, "no +table");
    if (!$value$plusargs("limit=%d", limit)) limit = 3000;
    $readmemb(path, decisions);
    {clk, rstn, k1, k8, k15} = 5'b00000;
    pending = 3'b000;
    #10 rstn = 1'b1;
    for (cycles = 0; cycles < limit && !outputs[0]; cycles++) begin
      #4 clk = 1'b1;
      #1 {k1, k8, k15} = pending;
      pending = decide(outputs);
      #3 clk = 1'b0;
    end
    $display("result %0d %0d %0d %0d %0d %0d", outputs[20:15], outputs[14:10], outputs[9:8], outputs[1],
             outputs[0], cycles);
    $finish;
  end

endmodule

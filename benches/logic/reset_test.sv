`timescale 1ns / 1ps

module reset_test;

  logic clk, rstn, k1, k8, k15;
  logic [20:0] outputs;
  logic [15:0] pattern;
  int unknowns;

  hokdroop_cal calibration (
      .inputs ({clk, rstn, k1, k8, k15}),
      .outputs(outputs)
  );

  task automatic count_unknowns;
    for (int i = 0; i < 21; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknowns++;
  endtask

  initial begin
    unknowns = 0;
    pattern = 16'hace1;

    // power-up with every register and comparator input unknown, clock held by the enable gate
    {clk, k1, k8, k15} = 4'bxxxx;
    rstn = 1'bx;
    #5 rstn = 1'b0;
    #1 clk = 1'b0;
    #4 count_unknowns();

    // release, known decisions from a fixed pattern
    {k1, k8, k15} = 3'b000;
    #2 rstn = 1'b1;
    repeat (400) begin
      #4 clk = 1'b1;
      #0.5 {k1, k8, k15} = pattern[2:0];
      pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
      #3.5 clk = 1'b0;
      count_unknowns();
    end

    // reset again mid-run
    #2 rstn = 1'b0;
    #1 count_unknowns();

    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule

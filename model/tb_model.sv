// Runs the loop model on an input sequence read from a file, one value per cycle.
`timescale 1ns / 1ps
`include "model_params.svh"
module tb_model;

  `include "params.svh"

  logic clk = 1'b0;
  logic rst = 1'b1;
  real x = 0.0;
  logic d, overload;
  real u1, u2;
  integer seed, reset_cycles, cycle, count, input_file, output_file;
  string input_name, output_name;
  real level;

  // Noise draws follow the seed from the command line, so runs repeat exactly.
  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
  end

  pinsig_model #(`PINSIG_MODEL_PARAMS) model (.clk, .rst, .x, .d, .u1, .u2, .overload);

  always #10 clk = ~clk;

  // RUN
  // Each output line holds the cycle, x, the bit decided in it, and u1 and u2 after its transfers.
  initial begin
    model.seed_state = seed;
    if (!$value$plusargs("input=%s", input_name)) $fatal(1, "no +input file");
    if (!$value$plusargs("output=%s", output_name)) $fatal(1, "no +output file");
    if (!$value$plusargs("reset=%d", reset_cycles)) reset_cycles = 4;
    input_file = $fopen(input_name, "r");
    if (input_file == 0) $fatal(1, "cannot read %s", input_name);
    output_file = $fopen(output_name, "w");
    if (output_file == 0) $fatal(1, "cannot write %s", output_name);

    repeat (reset_cycles) @(negedge clk);
    rst = 1'b0;
    cycle = 0;
    while (!$feof(input_file)) begin
      count = $fscanf(input_file, "%f\n", level);
      if (count != 1) $fatal(1, "unreadable input line %0d", cycle + 1);
      x = level;
      @(posedge clk);
      #1 $fdisplay(output_file, "%0d %.6f %0d %.9f %.9f %0d", cycle, x, d, u1, u2, overload);
      cycle = cycle + 1;
    end
    $fclose(output_file);
    $display("cycles = %0d", cycle);
    $finish;
  end

endmodule

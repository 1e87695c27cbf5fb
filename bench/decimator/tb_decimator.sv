`timescale 1ns / 1ps
`include "model_params.svh"
module tb_decimator;

  `include "params.svh"

  localparam int RATIO = 25;
  localparam int TAPS = 3 * RATIO - 2;
  localparam int LAG = 3;                 // bits between the window and the last bit taken
  localparam int FILL_WORDS = 3;
  localparam int MAX_BITS = 20000;
  localparam real PI = 3.141592653589793;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic bit_in = 1'b0;
  logic [15:0] word;
  logic word_valid, word_strobe;

  logic model_rst = 1'b1;
  real x = 0.0;
  logic d, overload;
  real u1, u2;

  integer weight [0:TAPS-1];
  integer history [1:MAX_BITS];
  integer taken = 0;                      // bits taken since the filter was last cleared
  integer formed = 0;                     // words formed since then
  logic signed [15:0] expected_word = '0;
  logic expected_valid = 1'b0;
  logic expected_strobe = 1'b0;
  logic checking = 1'b0;
  integer failures = 0;
  integer words_checked = 0;
  integer unknown_outputs = 0;
  integer reported = 0;
  integer cycle = 0;

  // LOOP MODEL AND DECIMATOR
  pinsig_model #(`PINSIG_MODEL_PARAMS, .SEED(7)) model (.clk, .rst(model_rst), .x, .d, .u1, .u2, .overload);

  sinc3_decimator dut (.clk, .rst_n, .en, .bit_in, .word, .word_valid, .word_strobe);

  always #10 clk = ~clk;

  // SINC3 WEIGHTS
  // Tap k counts the ways three boxcars of 25 add up to k, so the taps sum to 25^3.
  initial begin
    for (int k = 0; k < TAPS; k++) weight[k] = 0;
    for (int a = 0; a < RATIO; a++)
      for (int b = 0; b < RATIO; b++)
        for (int c = 0; c < RATIO; c++)
          weight[a + b + c] += 1;
  end

  function automatic integer reference(input integer last);
    integer sum = 0;
    for (int k = 0; k < TAPS; k++)
      if (last - k >= 1) sum += weight[k] * history[last - k];
    return sum;
  endfunction

  // REFERENCE
  // The bits taken before the filter was cleared count as zero, so the three words flagged
  // invalid are compared as partial sums too.
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n || !en) begin
      taken = 0;
      formed = 0;
      expected_word = '0;
      expected_valid = 1'b0;
      expected_strobe = 1'b0;
    end else begin
      taken = taken + 1;
      if (taken > MAX_BITS) $fatal(1, "more than %0d bits without a clear", MAX_BITS);
      history[taken] = bit_in ? 1 : -1;
      expected_strobe = (taken % RATIO == 0);
      if (expected_strobe) begin
        formed = formed + 1;
        expected_word = reference(taken - LAG);
        expected_valid = (formed > FILL_WORDS);
      end
    end
  end

  // COMPARISON
  always @(negedge clk) begin
    cycle = cycle + 1;
    bit_in <= d;
    if (checking) begin
      if ((^{word, word_valid, word_strobe}) === 1'bx) begin
        unknown_outputs = unknown_outputs + 1;
        if (reported < 10) $display("unknown output at cycle %0d: word %b valid %b strobe %b", cycle, word, word_valid, word_strobe);
        reported = reported + 1;
      end else if (word !== expected_word || word_valid !== expected_valid || word_strobe !== expected_strobe) begin
        failures = failures + 1;
        if (reported < 10)
          $display("mismatch at cycle %0d, word %0d: got %0d valid %b strobe %b, expected %0d valid %b strobe %b",
                   cycle, formed, $signed(word), word_valid, word_strobe, expected_word, expected_valid, expected_strobe);
        reported = reported + 1;
      end else if (word_strobe && expected_valid) begin
        words_checked = words_checked + 1;
      end
    end
  end

  task automatic run_sine(input integer cycles, input real amplitude, input integer period);
    for (int n = 0; n < cycles; n++) begin
      @(negedge clk);
      x = amplitude * $sin(2.0 * PI * n / period);
    end
  endtask

  task automatic run_ramp(input integer cycles, input real from, input real to);
    for (int n = 0; n < cycles; n++) begin
      @(negedge clk);
      x = from + (to - from) * n / cycles;
    end
  endtask

  initial begin
    // RESET TEST
    // The reset is asserted between clock edges with en still unknown, and every output must be
    // known from then on.
    en = 1'bx;
    #5 rst_n = 1'b0;
    checking = 1'b1;
    repeat (4) @(negedge clk);
    en = 1'b0;
    model_rst = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (200) @(negedge clk);

    // SINE
    en = 1'b1;
    run_sine(150 * RATIO, 0.6, 1000);

    // ENABLE TEST
    // en falls in the middle of a word, so the next three words after it rises are flagged again.
    repeat (7) @(negedge clk);
    en = 1'b0;
    repeat (40) @(negedge clk);
    en = 1'b1;
    run_ramp(100 * RATIO, -0.8, 0.8);

    // RESET IN RUN
    repeat (11) @(negedge clk);
    #3 rst_n = 1'b0;
    #25 rst_n = 1'b1;
    run_sine(80 * RATIO, 0.3, 700);

    repeat (5) @(negedge clk);
    checking = 1'b0;
    $display("failures = %0d", failures);
    $display("words_checked = %0d", words_checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

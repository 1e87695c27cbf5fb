// Third-order CIC decimator that turns the 50 MHz modulator bitstream into 2 MS/s words.
module sinc3_decimator (
  input  logic        clk,
  input  logic        rst_n,        // asynchronous, active low
  input  logic        en,           // low clears the filter
  input  logic        bit_in,       // 1 for +1, 0 for -1
  output logic [15:0] word,
  output logic        word_valid,
  output logic        word_strobe
);

  localparam int RATIO = 25;
  localparam int FILL_WORDS = 3;

  // Every register is 16 bits wide and wraps. The word spans -15625 to 15625, so the
  // combs give the exact sum however often the integrators overflow.
  logic signed [15:0] sample;
  logic signed [15:0] integ1, integ2, integ3;
  logic signed [15:0] delay1, delay2, delay3;
  logic signed [15:0] diff1, diff2, diff3;
  logic [4:0] phase;
  logic [1:0] filled;               // words formed since en rose, up to FILL_WORDS

  assign sample = bit_in ? 16'sd1 : -16'sd1;

  // COMBS
  assign diff1 = integ3 - delay1;
  assign diff2 = diff1 - delay2;
  assign diff3 = diff2 - delay3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      phase <= '0;
      filled <= '0;
      word <= '0;
      word_valid <= 1'b0;
      word_strobe <= 1'b0;
    end else if (!en) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      phase <= '0;
      filled <= '0;
      word <= '0;
      word_valid <= 1'b0;
      word_strobe <= 1'b0;
    end else begin

      // INTEGRATORS
      integ1 <= integ1 + sample;
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;

      // DECIMATION
      word_strobe <= 1'b0;
      if (phase == 5'(RATIO - 1)) begin
        phase <= '0;
        delay1 <= integ3;
        delay2 <= diff1;
        delay3 <= diff2;
        word <= diff3;
        word_strobe <= 1'b1;
        word_valid <= (filled == 2'(FILL_WORDS));
        if (filled != 2'(FILL_WORDS)) filled <= filled + 2'd1;
      end else begin
        phase <= phase + 5'd1;
      end
    end
  end

endmodule

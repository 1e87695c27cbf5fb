// Real-number model of the pinsig loop, one clk edge per modulator cycle.
module pinsig_model #(
  // FIRST INTEGRATOR, units of the 0.4 V reference about vmid
  parameter real A1 = 0.5,            // step per unit of x - d
  parameter real OFF1 = 0.0,          // constant overshoot
  parameter real CROSS1_C1 = 0.0,     // crossing error, polynomial in the new u1
  parameter real CROSS1_C2 = 0.0,
  parameter real CROSS1_C3 = 0.0,
  parameter real SAMPLE1_C2 = 0.0,    // input-sampling error, polynomial in x
  parameter real SAMPLE1_C3 = 0.0,
  parameter real U1_LOW = -1.875,     // output range
  parameter real U1_HIGH = 1.25,

  // SECOND INTEGRATOR
  parameter real A2 = 0.25,
  parameter real B2 = 0.125,
  parameter real OFF2 = 0.0,
  parameter real CROSS2_C1 = 0.0,     // crossing error, polynomial in the new u2
  parameter real CROSS2_C2 = 0.0,
  parameter real CROSS2_C3 = 0.0,
  parameter real U2_LOW = -1.875,
  parameter real U2_HIGH = 1.25,

  // QUANTIZER
  parameter real LATCH_OFFSET = 0.0,

  // NOISE, rms at each virtual ground in units of the reference
  parameter real NOISE_KTC1 = 0.0,
  parameter real NOISE_DETECTOR1 = 0.0,
  parameter real NOISE_KTC2 = 0.0,
  parameter real NOISE_DETECTOR2 = 0.0,
  parameter integer SEED = 1
) (
  input  logic clk,
  input  logic rst,        // synchronous, clears both integrators
  input  real  x,          // input in units of the reference
  output logic d,          // 1 for +1
  output real  u1,
  output real  u2,
  output logic overload    // integrators held in reset this cycle
);

  integer seed_state = SEED;
  logic flagged;           // a transfer clipped in the previous cycle
  real d_value, target1, target2, next1, next2;
  logic clip1, clip2;

  // Box-Muller draw from the module's own seed
  function automatic real gauss();
    real first, second;
    first = (($random(seed_state) & 32'h7fffffff) + 0.5) / 2147483648.0;
    second = (($random(seed_state) & 32'h7fffffff) + 0.5) / 2147483648.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  function automatic real sample1(input real level);
    return SAMPLE1_C2 * level ** 2 + SAMPLE1_C3 * level ** 3;
  endfunction

  function automatic real cross1(input real level);
    return OFF1 + CROSS1_C1 * level + CROSS1_C2 * level ** 2 + CROSS1_C3 * level ** 3;
  endfunction

  function automatic real cross2(input real level);
    return OFF2 + CROSS2_C1 * level + CROSS2_C2 * level ** 2 + CROSS2_C3 * level ** 3;
  endfunction

  initial begin
    u1 = 0.0;
    u2 = 0.0;
    d = 1'b1;
    flagged = 1'b0;
    overload = 1'b0;
  end

  // LOOP
  // The latch decides on u2, INT1 integrates x - d, and INT2 samples the new u1 while INT1 settles.
  // A transfer that would leave the output range stops at its edge and raises a flag. Two flags in a
  // row hold both integrators in reset for one cycle, as the control does on transistors.
  always @(posedge clk) begin
    d <= (u2 + LATCH_OFFSET >= 0.0);
    d_value = (u2 + LATCH_OFFSET >= 0.0) ? 1.0 : -1.0;

    if (rst || overload) begin
      u1 <= 0.0;
      u2 <= 0.0;
      flagged <= 1'b0;
      overload <= 1'b0;
    end else begin
      target1 = u1 + A1 * (x + sample1(x) + NOISE_KTC1 * gauss() + NOISE_DETECTOR1 * gauss() - d_value);
      next1 = target1 + cross1(target1);
      clip1 = (next1 > U1_HIGH) || (next1 < U1_LOW);
      if (next1 > U1_HIGH) next1 = U1_HIGH;
      if (next1 < U1_LOW) next1 = U1_LOW;

      target2 = u2 + A2 * (next1 + NOISE_KTC2 * gauss() + NOISE_DETECTOR2 * gauss()) - B2 * d_value;
      next2 = target2 + cross2(target2);
      clip2 = (next2 > U2_HIGH) || (next2 < U2_LOW);
      if (next2 > U2_HIGH) next2 = U2_HIGH;
      if (next2 < U2_LOW) next2 = U2_LOW;

      u1 <= next1;
      u2 <= next2;
      overload <= flagged && (clip1 || clip2);
      flagged <= (clip1 || clip2) && !flagged;
    end
  end

endmodule

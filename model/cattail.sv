// Real-number model of the cattail track-and-hold, with both sides of its differential output.

module cattail #(
  parameter longint unsigned NOISE_SEED = 64'd1  // fixed seed of the held-value noise
) (
  input  logic clk,                // high = track
  input  logic tick,               // each rising edge advances the model by step
  input  real  step,               // time since the previous tick, s
  input  real  inp,
  input  real  inn,

  input  real  common_mode,        // input and output common mode, V
  input  real  buffer_offset,      // buffer output less the common mode at a common-mode input, V
  input  real  buffer_gain_error,  // buffer small-signal gain less one
  input  real  buffer_quadratic,   // buffer second-order coefficient, 1/V
  input  real  buffer_cubic,       // buffer third-order coefficient, 1/V^2
  input  real  switch_offset,      // held value less the switch input at the common mode, V
  input  real  switch_gain_error,  // held value over switch input, less one
  input  real  switch_quadratic,   // switch second-order coefficient, 1/V
  input  real  switch_cubic,       // switch third-order coefficient, 1/V^2
  input  real  tau,                // track-mode time constant, s
  input  real  noise_rms,          // rms of the Gaussian noise on each held value, V

  output real  outp,
  output real  outn
);

  // STATIC TRANSFER
  function automatic real polynomial(real x, real offset, real gain_error, real quadratic, real cubic);
    return offset + (1.0 + gain_error) * x + quadratic * x * x + cubic * x * x * x;
  endfunction

  function automatic real side_transfer(real vin);
    real buffered;
    buffered = polynomial(vin - common_mode, buffer_offset, buffer_gain_error, buffer_quadratic, buffer_cubic);
    return common_mode + polynomial(buffered, switch_offset, switch_gain_error, switch_quadratic, switch_cubic);
  endfunction

  // NOISE
  // A counter hashed by splitmix64 gives the uniform draws, so the noise
  // record is the same on every host and simulator.
  function automatic real uniform(longint unsigned count);
    longint unsigned mixed;
    mixed = NOISE_SEED + count * 64'h9e3779b97f4a7c15;
    mixed = (mixed ^ (mixed >> 30)) * 64'hbf58476d1ce4e5b9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94d049bb133111eb;
    mixed = mixed ^ (mixed >> 31);
    return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(longint unsigned count);
    return $sqrt(-2.0 * $ln(uniform(2 * count))) * $cos(6.283185307179586 * uniform(2 * count + 1));
  endfunction

  // TRACK AND HOLD
  real  held_p = 0.0;
  real  held_n = 0.0;
  logic tracking = 1'b0;
  longint unsigned draws = 0;
  real  settle;

  always @(posedge tick) begin
    settle = (tau > 0.0) ? 1.0 - $exp(-step / tau) : 1.0;
    if (clk) begin
      held_p <= held_p + (side_transfer(inp) - held_p) * settle;
      held_n <= held_n + (side_transfer(inn) - held_n) * settle;
    end else if (tracking) begin
      held_p <= held_p + noise_rms * gaussian(draws);
      held_n <= held_n + noise_rms * gaussian(draws + 1);
      draws <= draws + 2;
    end
    tracking <= clk;
  end

  assign outp = held_p;
  assign outn = held_n;

endmodule

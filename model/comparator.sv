// Slice comparator with its preamplifier, latch and hold latch.

`timescale 1s / 1fs

module comparator #(
  parameter int K = 1
) (
  input  logic clk,
  output logic decision
);

  import regflash_params::*;

  localparam real LONGEST_STEP = 100e-12;  // of the preamplifier integration
  localparam real FLOOR        = 1e-15;    // smallest |z| seen by the latch

  real state = 0.0;  // preamplifier output, input-referred
  real edge_time;
  real step;
  real decay;
  real time_point;
  real value;
  real slope;
  real drive;
  real magnitude;
  real regeneration;
  int  steps;

  initial decision = 1'b0;

  always @(posedge clk) begin
    #(clock[K]);
    edge_time = $realtime;

    // PREAMPLIFIER
    // The equaliser holds the preamplifier until window seconds before the
    // edge, then it tracks the input with time constant tau. The input is
    // read at the middle of every step, which halves the lag of the update.
    // The slice input and its tap come from the bank's network and taps
    // instances, found by name.
    steps = $rtoi($ceil(window[K] / LONGEST_STEP));
    step = window[K] / steps;
    decay = $exp(-step / tau);
    state = residual * state;
    for (int n = 0; n < steps; n++) begin
      time_point = edge_time - window[K] + (n + 0.5) * step;
      network.slice_input(K, time_point, value, slope);
      drive = value - taps.threshold(K, slope) - offset[K];
      state = drive + (state - drive) * decay;
      if (state > saturation)
        state = saturation;
      else if (state < -saturation)
        state = -saturation;
    end

    // LATCH AND HOLD
    // A decision slower than the deadline never reaches the hold latch, which
    // keeps the previous one.
    magnitude = state > 0.0 ? state : -state;
    if (magnitude < FLOOR)
      magnitude = FLOOR;
    regeneration = regen_base + regen_tau * $ln(lsb / magnitude);
    if (regeneration < 0.0)
      regeneration = 0.0;
    if (regeneration <= deadline[K])
      decision <= #(regeneration) state > 0.0;
  end

endmodule

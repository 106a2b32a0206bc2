// Timed real-number model of the regflash converter and its encoder.

`timescale 1s / 1fs

module regflash_model #(
  parameter real SOURCE_STEP = 20e-12
) (
  input  real        vin,
  input  logic       clk,
  input  logic       pd,
  output logic [4:0] code
);

  logic [31:1] decisions;
  logic [30:0] t;

  input_network #(.STEP(SOURCE_STEP)) network (.vin(vin));

  ladder taps ();

  // BANK
  for (genvar k = 1; k <= 31; k++) begin : slice
    comparator #(.K(k)) comparator (
      .clk      (clk),
      .decision (decisions[k])
    );
  end

  // A NOR with PD drives each T output.
  assign t = pd ? '0 : decisions;

  encoder encoder (
    .clk  (clk),
    .pd   (pd),
    .t    (t),
    .code (code)
  );

endmodule

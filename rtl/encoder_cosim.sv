// Encoder wrapper for d_cosim with Verilator.
`timescale 1ps / 1ps

// Keep every input port at 32 bits or less, because the ngspice shim builds
// each bit mask with an int shift.
module encoder_cosim (
  input  logic [30:0] t,
  input  logic        clk,
  input  logic        pd,
  output logic [4:0]  code
);

  encoder core (
    .clk  (clk),
    .pd   (pd),
    .t    (t),
    .code (code)
  );

endmodule

// Thermometer-to-binary encoder of the flash ADC.
module encoder (
  input  logic        clk,
  input  logic        pd,
  input  logic [30:0] t,
  output logic [4:0]  code
);

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic [30:0] therm;
  logic [32:0] padded;
  logic [31:1] onehot;
  logic [4:0]  tree;

  // RESET SYNCHRONISER
  always_ff @(posedge clk or posedge pd)
    if (pd)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // THERMOMETER CAPTURE
  // Taken on the rising edge that starts the next evaluation. The slices hold
  // each decision through the reset phase, so this edge lies near the middle
  // of the window in which t is valid, clear of slow decisions and of the
  // clock buffer's delay.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      therm <= '0;
    else
      therm <= t;

  // ONE-OF-N
  // Padding gives t[-1] = 1 and t[31] = 0, so line 1 needs only t[0] and
  // line 31 needs only t[29] and t[30].
  assign padded = {1'b0, therm, 1'b1};

  always_comb
    for (int c = 1; c < 32; c++)
      onehot[c] = padded[c-1] & padded[c] & ~padded[c+1];

  // FAT TREE
  always_comb begin
    tree = '0;
    for (int c = 1; c < 32; c++)
      for (int b = 0; b < 5; b++)
        if (c[b])
          tree[b] = tree[b] | onehot[c];
  end

  // OUTPUT REGISTER
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      code <= '0;
    else
      code <= tree;

endmodule

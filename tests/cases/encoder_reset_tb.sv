// Reset test of the encoder that counts unknown output bits.
`timescale 1ps / 1ps

module encoder_reset_tb;

  localparam int PERIOD = 2500;         // ps, 400 MS/s
  localparam int DATA_DELAY = 400;      // ps after a rising edge, as a comparator
  localparam int STEP = 50;             // ps between samples of the code
  localparam int HOLD_CYCLES = 3;
  localparam int RUN_CYCLES = 8;
  localparam int PHASES = 12;

  logic        clk = 1'b0;
  logic        pd = 1'b0;
  logic [30:0] t = '0;
  logic [4:0]  code;

  logic        armed = 1'b0;
  int          seed = 4051;
  int          unknowns = 0;
  int          sampled = 0;
  int          releases = 0;

  // Offsets from a rising edge in ps: on the edge, just after it, around the
  // falling edge and just before the next rising edge.
  int          phase [PHASES] = '{0, 1, 2, 310, 800, 1249, 1250, 1251, 1900, 2400, 2498, 2499};

  encoder dut (
    .clk  (clk),
    .pd   (pd),
    .t    (t),
    .code (code)
  );

  always #(PERIOD / 2) clk = ~clk;

  // THERMOMETER
  // A new level every cycle, with a single bubble now and then.
  always @(posedge clk) begin
    int level;
    logic [30:0] levels;
    level = {$random(seed)} % 32;
    levels = (31'b1 << level) - 31'b1;
    if ({$random(seed)} % 4 == 0 && level > 1)
      levels[level-2] = 1'b0;
    #DATA_DELAY t = levels;
  end

  // SAMPLING
  // From the first assertion of PD, because the registers have no other
  // reset: the code is held at 0 through the synchroniser and the capture
  // edge, so it must be known at every instant.
  function automatic void sample();
    sampled++;
    for (int b = 0; b < 5; b++)
      if (code[b] !== 1'b0 && code[b] !== 1'b1)
        unknowns++;
  endfunction

  always @(code)
    if (armed)
      sample();

  always #STEP
    if (armed)
      sample();

  // ASSERTION AND RELEASE
  // PD is asserted at one phase and released at another, with every phase
  // used once for each.
  initial begin
    for (int n = 0; n < PHASES; n++) begin
      @(posedge clk);
      #(phase[(n + 5) % PHASES]);
      pd = 1'b1;
      armed = 1'b1;
      repeat (HOLD_CYCLES)
        @(posedge clk);
      #(phase[n]);
      pd = 1'b0;
      releases++;
      repeat (RUN_CYCLES)
        @(posedge clk);
    end
    #PERIOD;

    if (releases != PHASES || sampled == 0)
      $fatal(1, "%0d of %0d releases, %0d samples", releases, PHASES, sampled);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_samples = %0d", sampled);
    $finish;
  end

endmodule

// Sine and ramp testbench of the converter model.

`timescale 1s / 1fs

module model_tb;

  import regflash_params::*;

  // A 20 ps step keeps the error of the linear interpolation below 15 uV
  // (0.0012 LSB) at 196.875 MHz and full scale, in half the CPU time of 10 ps.
  localparam real STEP = 20e-12;
  localparam real PI   = 3.14159265358979;

  real        vin = 0.0;
  logic       clk = 1'b0;
  logic       pd = 1'b0;
  logic [4:0] code;

  string params_path;
  string out_path;
  int    out;
  int    rows;
  int    samples;
  int    cycles;
  bit    ramp;
  real   amplitude;
  real   phase;
  real   from;
  real   to;

  regflash_model #(.SOURCE_STEP(STEP)) adc (
    .vin  (vin),
    .clk  (clk),
    .pd   (pd),
    .code (code)
  );

  // STIMULUS
  function automatic real source(input real time_point);
    real span;
    if (ramp) begin
      span = time_point / (samples * period);
      return from + (to - from) * (span < 1.0 ? span : 1.0);
    end
    return amplitude * $sin(2.0 * PI * cycles * time_point / (samples * period) + phase * PI / 180.0);
  endfunction

  task automatic drive_source;
    forever begin
      vin = source($realtime);
      #(STEP);
    end
  endtask

  // CLOCK
  // The source clock rises clock_phase after every multiple of the period.
  task automatic drive_clock;
    #(clock_phase);
    forever begin
      clk = 1'b1;
      #(period / 2.0);
      clk = 1'b0;
      #(period / 2.0);
    end
  endtask

  // POWER-DOWN
  // Asserted at time 0 and released ahead of the first clock edge, so the
  // reset synchroniser clears on the first two edges.
  task automatic release_pd;
    pd = 1'b1;
    #(clock_phase / 2.0);
    pd = 1'b0;
  endtask

  // SETUP
  task automatic read_options;
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "no +params=FILE");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "no +out=FILE");
    if (!$value$plusargs("rows=%d", rows) || rows < 1)
      $fatal(1, "no +rows=N");
    if (!$value$plusargs("samples=%d", samples) || samples < 1)
      $fatal(1, "no +samples=N");
    ramp = $test$plusargs("ramp");
    if (ramp) begin
      if (!$value$plusargs("from=%f", from) || !$value$plusargs("to=%f", to))
        $fatal(1, "a ramp needs +from=V and +to=V");
    end else begin
      if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("amplitude=%f", amplitude))
        $fatal(1, "a sine needs +cycles=N and +amplitude=V");
      if (!$value$plusargs("phase=%f", phase))
        phase = 0.0;
    end
  endtask

  // CODE RECORD
  // One code a period, read at the multiples of the period, between the
  // encoder's updates. $fstrobe reads it once the instant has settled, so
  // the first row already sees the reset by PD.
  initial begin
    read_options();
    load_params(params_path);
    out = $fopen(out_path, "w");
    if (out == 0)
      $fatal(1, "%s: cannot write", out_path);

    fork
      drive_source();
      drive_clock();
      release_pd();
    join_none

    for (int n = 0; n < rows; n++) begin
      #(n * period - $realtime);
      $fstrobe(out, "%0d", code);
    end
    #(period);
    $fclose(out);
    $finish;
  end

endmodule

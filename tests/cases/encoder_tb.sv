// Self-checking testbench of the encoder against an ideal 5-bit quantiser.
`timescale 1ps / 1ps

module encoder_tb;

  localparam int  PERIOD = 2500;        // ps, 400 MS/s
  localparam int  DATA_DELAY = 400;     // ps after a rising edge, as a comparator
  localparam int  CHECK_DELAY = 2300;   // ps after a rising edge
  localparam int  LATENCY = 2;          // rising edges from a sample's edge to its code
  localparam int  SYNC_STAGES = 2;
  localparam int  RELEASE_CYCLE = 3;    // PD falls halfway through this cycle
  localparam int  FIRST_SAMPLE = RELEASE_CYCLE + SYNC_STAGES;
  localparam int  MAX_SAMPLES = 1024;
  localparam real LSB = 0.0125;         // V, 0.4 Vppd over 32 codes
  localparam real FULL_SCALE = 0.2;     // V, sine amplitude at 0 dBFS
  localparam real PI = 3.141592653589793;

  logic        clk = 1'b0;
  logic        pd = 1'b0;
  logic [30:0] t = '0;
  logic [4:0]  code;

  logic [30:0] stimulus [MAX_SAMPLES];
  int          expected [MAX_SAMPLES];
  int          record_of [MAX_SAMPLES];
  string       record_names [$];
  int          record_wrong [$];
  int          samples = 0;
  int          seed = 1957;
  int          failures = 0;
  int          checked = 0;

  encoder dut (
    .clk  (clk),
    .pd   (pd),
    .t    (t),
    .code (code)
  );

  // IDEAL QUANTISER
  // Stands where the converter's real-number model will go.
  function automatic logic [30:0] thermometer(real vin);
    logic [30:0] levels;
    for (int k = 1; k <= 31; k++)
      levels[k-1] = vin >= (k - 16) * LSB;
    return levels;
  endfunction

  function automatic int ideal_code(real vin);
    int level;
    level = $rtoi($floor(vin / LSB)) + 16;
    return level < 0 ? 0 : level > 31 ? 31 : level;
  endfunction

  function automatic void add(logic [30:0] levels, int code_wanted);
    if (samples == MAX_SAMPLES)
      $fatal(1, "more than %0d samples", MAX_SAMPLES);
    stimulus[samples] = levels;
    expected[samples] = code_wanted;
    record_of[samples] = record_names.size() - 1;
    samples++;
  endfunction

  function automatic void add_input(real vin);
    add(thermometer(vin), ideal_code(vin));
  endfunction

  function automatic void start_record(string name);
    record_names.push_back(name);
    record_wrong.push_back(0);
  endfunction

  function automatic void add_sine(real amplitude_dbfs, real phase);
    real amplitude;
    amplitude = FULL_SCALE * 10.0 ** (amplitude_dbfs / 20.0);
    for (int n = 0; n < 128; n++)
      add_input(amplitude * $sin(2.0 * PI * 31.0 * n / 128.0 + phase));
  endfunction

  // RECORDS
  initial begin
    // Lost to the reset and its synchroniser, so they must read 0.
    start_record("power-down");
    for (int n = 0; n < FIRST_SAMPLE; n++)
      add_input(18.0 * LSB * ($random(seed) % 1000) / 1000.0);

    // Overranged by 1.5 LSB at both ends, in steps of 1/8 LSB placed
    // halfway between grid points so that no sample sits on a threshold.
    start_record("ramp");
    for (int n = 0; n < 280; n++)
      add_input((-17.5 + (n + 0.5) / 8.0) * LSB);

    start_record("sine -0.5 dBFS");
    add_sine(-0.5, 0.1);

    start_record("sine +1 dBFS, clipped");
    add_sine(1.0, 0.7);

    // A lone one above a single zero is dropped, so the encoder gives the
    // code of the run of ones from t[0]. With the top one at t[top], a zero
    // below it gives top - 1 and a one above it gives top + 1.
    start_record("bubble below the top one");
    for (int top = 1; top <= 30; top++) begin
      logic [30:0] levels;
      levels = thermometer((top - 14.5) * LSB);
      levels[top-1] = 1'b0;
      add(levels, top - 1);
    end

    start_record("bubble above the top one");
    for (int top = 0; top <= 28; top++) begin
      logic [30:0] levels;
      levels = thermometer((top - 14.5) * LSB);
      levels[top+2] = 1'b1;
      add(levels, top + 1);
    end
  end

  // CLOCK AND POWER-DOWN
  initial begin
    #100 pd = 1'b1;
    #((RELEASE_CYCLE + 1) * PERIOD - 100) pd = 1'b0;
  end

  always #(PERIOD / 2) clk = ~clk;

  // STIMULUS AND CHECK
  // Cycle m starts at its rising edge. The code read in cycle m belongs to
  // the sample driven LATENCY cycles earlier, once the synchroniser has
  // released the registers in time to capture it.
  initial begin
    int    wanted;
    int    source;
    string record;

    #1;
    if (samples == 0)
      $fatal(1, "no samples");

    for (int m = 0; m < samples + LATENCY; m++) begin
      @(posedge clk);
      #DATA_DELAY t = m < samples ? stimulus[m] : '0;
      #(CHECK_DELAY - DATA_DELAY);

      source = m - LATENCY;
      wanted = source >= FIRST_SAMPLE ? expected[source] : 0;
      checked++;
      if (code !== wanted) begin
        failures++;
        record = "reset";
        if (source >= 0) begin
          record_wrong[record_of[source]]++;
          record = record_names[record_of[source]];
        end
        if (failures <= 10)
          $display("mismatch in cycle %0d: code %b, expected %0d (%s)", m, code, wanted, record);
      end
    end

    if (checked != samples + LATENCY)
      $fatal(1, "checked %0d of %0d cycles", checked, samples + LATENCY);
    foreach (record_names[r])
      $display("%s: %0d wrong", record_names[r], record_wrong[r]);
    $display("failures = %0d", failures);
    $display("checked = %0d", checked);
    $finish;
  end

endmodule

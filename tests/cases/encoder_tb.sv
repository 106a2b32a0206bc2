// Self-checking testbench of the encoder behind the converter model's comparators.
`timescale 1s / 1fs

module encoder_tb;

  import regflash_params::*;

  localparam real STEP = 20e-12;        // source update, as in model_tb
  localparam real APERTURE = 100e-12;   // input read by the ideal model ahead of each edge
  localparam real MARGIN = 0.005;       // LSB, least clearance of a sample from a threshold
  localparam int  LATENCY = 3;          // periods from a sample's row to its code
  localparam int  SYNC_STAGES = 2;
  localparam int  RELEASE_EDGE = 3;     // PD falls halfway between this edge and the next
  localparam int  FIRST_SAMPLE = RELEASE_EDGE + SYNC_STAGES;
  localparam int  MAX_SAMPLES = 1024;
  localparam int  SINE_SAMPLES = 128;
  localparam real FULL_SCALE = 16.0;    // LSB, sine amplitude at 0 dBFS
  localparam real PI = 3.14159265358979;

  real         vin = 0.0;
  logic        clk = 1'b0;
  logic        pd = 1'b0;
  logic [4:0]  code;
  logic [30:0] flip = '0;
  logic [30:0] bubbled;

  real         start_of [MAX_SAMPLES];      // s, start of the sample's record
  real         offset_of [MAX_SAMPLES];     // V
  real         slope_of [MAX_SAMPLES];      // V/s
  real         amplitude_of [MAX_SAMPLES];  // V
  real         frequency_of [MAX_SAMPLES];  // Hz
  real         phase_of [MAX_SAMPLES];      // rad
  logic [30:0] flips [MAX_SAMPLES];
  int          expected [MAX_SAMPLES];
  int          record_of [MAX_SAMPLES];
  string       record_names [$];
  int          record_wrong [$];
  real         record_start;
  int          samples = 0;
  int          seed = 1957;
  int          failures = 0;
  int          checked = 0;
  string       params_path;

  regflash_model #(.SOURCE_STEP(STEP)) adc (
    .vin  (vin),
    .clk  (clk),
    .pd   (pd),
    .code (code)
  );

  // BUBBLE INJECTION
  // Forced from a net, because Icarus evaluates the right-hand side of a
  // procedural force only once.
  assign bubbled = adc.decisions ^ flip;

  // SOURCE
  // Sample n is taken on the clock edge inside period n, and its own line
  // and sine drive the input from the start of that period.
  function automatic real source(real time_point);
    int  n;
    real elapsed;
    n = $rtoi($floor(time_point / period));
    n = n < 0 ? 0 : n >= samples ? samples - 1 : n;
    elapsed = time_point - start_of[n];
    return offset_of[n] + slope_of[n] * elapsed
           + amplitude_of[n] * $sin(2.0 * PI * frequency_of[n] * elapsed + phase_of[n]);
  endfunction

  // IDEAL CODE
  function automatic int ideal_code(real level);
    int code_level;
    code_level = $rtoi($floor(level / lsb)) + 16;
    return code_level < 0 ? 0 : code_level > 31 ? 31 : code_level;
  endfunction

  function automatic real clearance(real level, int code_level);
    real below;
    real above;
    below = code_level > 0 ? level - (code_level - 16) * lsb : 1.0;
    above = code_level < 31 ? (code_level - 15) * lsb - level : 1.0;
    return below < above ? below : above;
  endfunction

  // The ideal model's preamplifier settles within its last integration step
  // of at most APERTURE, where its network interpolates the source between
  // STEP points. Every such point must give the sample's code, MARGIN clear
  // of its thresholds, so the ideal code is exact wherever the model places
  // the instant. The bench stops on a sample that does not.
  function automatic int sample_code(int n);
    real edge_time;
    real level;
    int  first;
    int  last;
    int  code_level;
    edge_time = n * period + clock_phase;
    first = $rtoi($floor((edge_time - APERTURE) / STEP));
    last = $rtoi($ceil(edge_time / STEP));
    if (first * STEP < n * period || last * STEP >= (n + 1) * period)
      $fatal(1, "the aperture of sample %0d leaves its period", n);
    code_level = ideal_code(source(edge_time));
    for (int g = first; g <= last; g++) begin
      level = source(g * STEP);
      if (ideal_code(level) != code_level || clearance(level, code_level) < MARGIN * lsb)
        $fatal(1, "sample %0d (%s) comes within %.3f LSB of a threshold at %g s",
               n, record_names[record_of[n]], MARGIN, g * STEP);
    end
    return code_level;
  endfunction

  // The encoder keeps the run of ones from t[0] and drops a lone one above
  // a single zero.
  function automatic int run_of_ones(logic [30:0] levels);
    int count;
    count = 0;
    while (count < 31 && levels[count])
      count++;
    return count;
  endfunction

  function automatic logic [30:0] thermometer(int code_level);
    return (31'b1 << code_level) - 31'b1;
  endfunction

  // RECORD BUILDERS
  function automatic void start_record(string name);
    record_names.push_back(name);
    record_wrong.push_back(0);
    record_start = samples * period;
  endfunction

  function automatic void add(real offset, real slope, real amplitude, real frequency, real phase,
                              logic [30:0] bubble);
    if (samples == MAX_SAMPLES)
      $fatal(1, "more than %0d samples", MAX_SAMPLES);
    start_of[samples] = record_start;
    offset_of[samples] = offset;
    slope_of[samples] = slope;
    amplitude_of[samples] = amplitude;
    frequency_of[samples] = frequency;
    phase_of[samples] = phase;
    flips[samples] = bubble;
    record_of[samples] = record_names.size() - 1;
    samples++;
  endfunction

  function automatic void add_level(real level, logic [30:0] bubble = '0);
    add(level, 0.0, 0.0, 0.0, 0.0, bubble);
  endfunction

  // Sample i of the record reads first + (i + 0.5) * increment.
  function automatic void add_ramp(real first, real increment, int count);
    real slope;
    slope = increment / period;
    for (int i = 0; i < count; i++)
      add(first + 0.5 * increment - slope * clock_phase, slope, 0.0, 0.0, 0.0, '0);
  endfunction

  function automatic void add_sine(real amplitude_dbfs, real phase_degrees);
    real amplitude;
    amplitude = FULL_SCALE * lsb * 10.0 ** (amplitude_dbfs / 20.0);
    for (int i = 0; i < SINE_SAMPLES; i++)
      add(0.0, 0.0, amplitude, 1.0 / (SINE_SAMPLES * period), phase_degrees * PI / 180.0, '0);
  endfunction

  // RECORDS
  task automatic build_records;
    // Lost to the reset and its synchroniser, so they must read 0.
    start_record("power-down");
    for (int n = 0; n < FIRST_SAMPLE; n++)
      add_level(({$random(seed)} % 32 - 15.5) * lsb);

    // One cycle a record holds the full-scale input to 0.03 LSB over the
    // aperture, and these phases keep every sample more than MARGIN from a
    // threshold. The first sample reads code 30, so a late release of the
    // reset shows.
    start_record("sine -0.5 dBFS");
    add_sine(-0.5, 70.0);

    start_record("sine +1 dBFS, clipped");
    add_sine(1.0, 43.0);

    // Overranged by 1.5 LSB at both ends, in steps of 1/8 LSB placed
    // halfway between grid points.
    start_record("rising ramp");
    add_ramp(-17.5 * lsb, lsb / 8.0, 280);

    start_record("falling ramp");
    add_ramp(17.5 * lsb, -lsb / 8.0, 280);

    // The input sits mid-code with the top one at t[top], and a single
    // comparator output is flipped on its way to the encoder. A zero below
    // the top one gives top - 1 and a one above it gives top + 1.
    start_record("bubble below the top one");
    for (int top = 1; top <= 30; top++)
      add_level((top - 14.5) * lsb, 31'b1 << (top - 1));

    start_record("bubble above the top one");
    for (int top = 0; top <= 28; top++)
      add_level((top - 14.5) * lsb, 31'b1 << (top + 2));

    for (int n = 0; n < samples; n++)
      expected[n] = run_of_ones(thermometer(sample_code(n)) ^ flips[n]);
  endtask

  // DRIVERS
  // The source changes only on multiples of STEP, as the model's network
  // requires.
  task automatic drive_source;
    forever begin
      vin = source($realtime);
      #(STEP);
    end
  endtask

  task automatic drive_clock;
    #(clock_phase);
    forever begin
      clk = 1'b1;
      #(period / 2.0);
      clk = 1'b0;
      #(period / 2.0);
    end
  endtask

  task automatic drive_pd;
    #(clock_phase / 2.0);
    pd = 1'b1;
    #(RELEASE_EDGE * period + period / 2.0);
    pd = 1'b0;
  endtask

  // STIMULUS AND CHECK
  // Row m is read at m periods, between the encoder's updates, and holds the
  // code of the sample taken LATENCY rows earlier. The bubble of sample m - 1
  // is forced onto the model's t bus from row m to row m + 1, which spans
  // the edge that captures it.
  initial begin
    int    wanted;
    int    sample;
    string record;

    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "no +params=FILE");
    load_params(params_path);
    build_records();

    fork
      drive_source();
      drive_clock();
      drive_pd();
    join_none

    for (int row = 1; row < samples + LATENCY; row++) begin
      #(row * period - $realtime);

      flip = row - 1 < samples ? flips[row-1] : '0;
      if (flip != '0)
        force adc.t = bubbled;
      else
        release adc.t;

      sample = row - LATENCY;
      wanted = sample >= FIRST_SAMPLE ? expected[sample] : 0;
      checked++;
      if (code !== wanted) begin
        failures++;
        record = "reset";
        if (sample >= 0) begin
          record_wrong[record_of[sample]]++;
          record = record_names[record_of[sample]];
        end
        if (failures <= 10)
          $display("mismatch in row %0d: code %b, expected %0d (%s)", row, code, wanted, record);
      end
    end

    if (checked != samples + LATENCY - 1)
      $fatal(1, "checked %0d of %0d rows", checked, samples + LATENCY - 1);
    foreach (record_names[r])
      $display("%s: %0d wrong", record_names[r], record_wrong[r]);
    $display("failures = %0d", failures);
    $display("checked = %0d", checked);
    $finish;
  end

endmodule

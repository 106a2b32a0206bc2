// Fitted parameters of the converter model, read from a params file.

`timescale 1s / 1fs

package regflash_params;

  localparam int COMPARATORS = 31;

  string corner;

  // SCALARS
  real lsb;
  real period;
  real clock_phase;
  real gain_error;
  real tau;
  real saturation;
  real residual;
  real regen_base;
  real regen_tau;

  // COMPARATORS
  real offset      [1:COMPARATORS];
  real motion      [1:COMPARATORS];
  real clock       [1:COMPARATORS];
  real input_gain  [1:COMPARATORS];
  real input_delay [1:COMPARATORS];
  real window      [1:COMPARATORS];
  real deadline    [1:COMPARATORS];

  function automatic void load_params(input string path);
    int file;
    int count;
    int k;
    string name;
    string rest;
    real value;
    real fields [1:7];
    bit seen [0:9];
    int index;
    bit listed [1:COMPARATORS];
    string names [0:9];

    names[0] = "corner";
    names[1] = "lsb";
    names[2] = "period";
    names[3] = "clock_phase";
    names[4] = "gain_error";
    names[5] = "tau";
    names[6] = "saturation";
    names[7] = "residual";
    names[8] = "regen_base";
    names[9] = "regen_tau";

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "%s: cannot open the params file", path);

    while ($fscanf(file, "%s", name) == 1) begin

      // COMMENTS
      if (name.substr(0, 0) == "#") begin
        void'($fgets(rest, file));
        continue;
      end

      // COMPARATOR LINES
      if (name == "comparator") begin
        count = $fscanf(file, " %d offset %f motion %f clock %f input_gain %f input_delay %f window %f deadline %f",
                        k, fields[1], fields[2], fields[3], fields[4], fields[5], fields[6], fields[7]);
        if (count != 8)
          $fatal(1, "%s: malformed comparator line after %0d fields", path, count);
        if (k < 1 || k > COMPARATORS)
          $fatal(1, "%s: comparator %0d is not in 1..%0d", path, k, COMPARATORS);
        if (listed[k])
          $fatal(1, "%s: comparator %0d appears twice", path, k);
        listed[k] = 1'b1;
        offset[k] = fields[1];
        motion[k] = fields[2];
        clock[k] = fields[3];
        input_gain[k] = fields[4];
        input_delay[k] = fields[5];
        window[k] = fields[6];
        deadline[k] = fields[7];
        continue;
      end

      // SCALARS
      index = -1;
      foreach (names[i])
        if (names[i] == name)
          index = i;
      if (index < 0)
        $fatal(1, "%s: unknown parameter %s", path, name);
      if (seen[index])
        $fatal(1, "%s: %s appears twice", path, name);
      seen[index] = 1'b1;
      if (name == "corner") begin
        if ($fscanf(file, "%s", corner) != 1)
          $fatal(1, "%s: corner has no value", path);
        continue;
      end
      if ($fscanf(file, "%f", value) != 1)
        $fatal(1, "%s: %s has no numeric value", path, name);
      case (index)
        1: lsb = value;
        2: period = value;
        3: clock_phase = value;
        4: gain_error = value;
        5: tau = value;
        6: saturation = value;
        7: residual = value;
        8: regen_base = value;
        9: regen_tau = value;
      endcase
    end
    if (!$feof(file))
      $fatal(1, "%s: unreadable text after the last parameter", path);
    $fclose(file);

    // COMPLETENESS
    foreach (listed[k])
      if (!listed[k])
        $fatal(1, "%s: no line for comparator %0d", path, k);
    foreach (names[i])
      if (!seen[i])
        $fatal(1, "%s: no value for %s", path, names[i]);

    // RANGES
    // Delays are waited on with #, so they must not be negative.
    if (lsb <= 0.0 || period <= 0.0 || tau <= 0.0 || saturation <= 0.0)
      $fatal(1, "%s: lsb, period, tau and saturation must be positive", path);
    if (clock_phase <= 0.0 || clock_phase >= period)
      $fatal(1, "%s: clock_phase must lie inside the period", path);
    for (int i = 1; i <= COMPARATORS; i++)
      if (clock[i] < 0.0 || window[i] <= 0.0 || clock[i] + deadline[i] >= period)
        $fatal(1, "%s: comparator %0d needs clock >= 0, window > 0 and clock + deadline inside the period",
               path, i);
  endfunction

endpackage

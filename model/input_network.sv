// Gain and delay from the input source to each slice of the bank.

`timescale 1s / 1fs

module input_network #(
  parameter real STEP  = 20e-12,  // update step of the source
  parameter int  DEPTH = 4096     // samples kept
) (
  input real vin
);

  import regflash_params::*;

  real history [0:DEPTH-1];
  int  newest = -1;

  // SOURCE HISTORY
  // The source must change only on multiples of STEP. Sample n is stored
  // against time n * STEP but taken half a step later, so the source's
  // update at that instant has always landed.
  initial begin
    #(STEP / 2.0);
    forever begin
      newest++;
      history[newest % DEPTH] = vin;
      #(STEP);
    end
  end

  // SLICE INPUT
  // Linear interpolation of the source at time - input_delay, and the slope
  // of the same segment. Before the first sample the source is taken as flat.
  task automatic slice_input(input int k, input real time_point, output real value, output real slope);
    real position;
    real fraction;
    real first;
    real second;
    int  index;

    position = (time_point - input_delay[k]) / STEP;
    index = $rtoi($floor(position));
    if (index < 0) begin
      value = input_gain[k] * history[0];
      slope = 0.0;
      return;
    end
    if (index + 1 > newest)
      $fatal(1, "comparator %0d asks for the source at %g s, ahead of the last sample", k, time_point);
    if (index <= newest - DEPTH)
      $fatal(1, "comparator %0d asks for the source at %g s, older than the history", k, time_point);

    first = history[index % DEPTH];
    second = history[(index + 1) % DEPTH];
    fraction = position - index;
    value = input_gain[k] * (first + fraction * (second - first));
    slope = input_gain[k] * (second - first) / STEP;
  endtask

endmodule

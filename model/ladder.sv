// Ladder taps of the bank and their motion with the input slope.

`timescale 1s / 1fs

module ladder;

  import regflash_params::*;

  // The tap motion is a threshold shift in proportion to the slope of the
  // slice input, so it acts as a delay of motion seconds on that slice.
  function automatic real threshold(input int k, input real slope);
    return (1.0 + gain_error) * (k - 16) * lsb + motion[k] * slope;
  endfunction

endmodule

Design review
=============

The plan was reviewed against the specification before design work, by
working concrete cases through it at the worst corner. Each finding below
names its failing case, its severity, the fix or the reason for none, and the
test or run that covers it. A second reading of the plan added the findings
S1 to S4. Results of the runs are in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With plain diode loads the preamplifier gain is about 1 at the input
       common mode, so the diode and latch mismatch referred to the input
       gives about 4 mV of offset sigma and 1.3 LSB of DNL under mismatch.
     - blocks offset and mismatch rows
     - Bleed sources take about three quarters of each load current. The
       first cut measured a gain of 2.3 to 3.2 over the corners at the new
       input common mode of 0.25 V.
     - Mismatch bench at tt; preamplifier gain from an operating point at
       each corner.
   * - R2
     - The ladder taps follow the input through the reference gates, and
       with 100 ohm segments the middle threshold moves 2.4 LSB at
       96.875 MHz.
     - blocks SNDR
     - Segments of about 16.5 ohm (20 um by 1 um rppd). The remaining motion
       is proportional to slope, so the model is to take it as a skew.
     - Sine bench at tt; the threshold-motion block run belongs to the model
       bench, which is not built yet.
   * - R3
     - The d_cosim shim corrupts input ports wider than 32 bits, so PD is set
       by every CLK high and the code stays 0.
     - blocks every whole-converter row
     - Separate ports t[30:0], clk and pd, wired in the order of the
       generated inputs.h, which the build checks.
     - The d_cosim walking test in make test.
   * - R4
     - The post-amplifier sits near mid-rail in reset, so its inverter
       crowbars and a reset-phase capture would read an unknown level.
     - minor
     - The output is held by a latch in the post-amplifier through reset, so
       no capture sees the reset level. Crowbar current is in the power row.
     - Ramp bench code errors at tt; analog power row.
   * - R5
     - With the clock held high in power-down, the latches sit at the rails
       and the post-amplifiers draw tens of microamperes each.
     - blocks power-down current
     - The clock buffer holds the bank clock low in power-down, series
       switches open both post-amplifier tails, and the output stage is a
       NOR with PD.
     - Powerdown bench at ff_hot, clock held low and held high.
   * - R6
     - Splitting the bias line does not change C/I, so a 10 uA slice current
       takes about 15 ns to slew the slice bias node at ss_cold.
     - risks wake
     - 40 uA a slice, a bias output diode outside the core loop, and a kick
       that charges the sink gate line after each release.
     - Wake bench at ss_cold.
   * - R7
     - Short devices leave the self-biased post-amplifier no bias window at
       1.08 V, ss, -40 C.
     - risks every corner row
     - Devices of L = 0.5 um, whose thresholds are lower, give a window of
       about 0.28 V at ss_cold.
     - Post-amplifier operating point at ss_cold; ramp bench at ss_cold.
   * - R8
     - Long NMOS devices leak about 100 times more a square at ff, 85 C, and
       an off slice sink is mirrored into the tails.
     - blocks power-down current
     - PD pulls each slice bias node to VDD, and every long device with the
       supply across it in power-down has a short series switch.
     - Powerdown bench at ff_hot.
   * - R9
     - The runs of all rows did not fit the CI time, and a 1 us supply ramp
       of the whole converter would pass the run limit.
     - breaks CI time
     - A 200 ns whole-converter ramp, the slow ramp on the bias generator
       alone, and a time budget for every run.
     - CPU seconds per simulated ns of the whole converter at tt and
       ss_cold, in the design notes.
   * - S1
     - The encoder captures t[k] on the falling edge that also starts the
       latch reset. With a real clock tree the capture can come after the
       comparator outputs have moved, and no bench shows it because the
       model captures about 1 ps after the pin.
     - blocks function in silicon
     - The post-amplifier holds its decision in a clocked latch through the
       reset phase, and the encoder captures on the rising edge that starts
       the next evaluation, near the middle of the window in which t is
       valid. The first sine run showed the race in simulation too: slow
       decisions settled up to 1.3 ns after the pin edge and the falling-edge
       capture took stale bits (14.8 dB). The window for t[30:0] in the flow
       is still to be constrained.
     - Sine and ramp benches; the flow bench (not built yet) is to constrain
       t[30:0] with its earliest and latest change at each corner.
   * - S2
     - Under overdrive one diode load cuts off and its bleed pulls the node
       low, so a comparator recovers slowly near a fast crossing, and a
       model fed by ramp-derived delays can miss it at 196.875 MHz.
     - risks SNDR near Nyquist
     - Open. The sine run at tt shows the codes compressed to 2..29 (fitted
       amplitude 13.8 codes against 15.1), while the ramp has no code error,
       which points to the end comparators missing the peaks. A back-to-back NMOS clamp
       between the preamplifier outputs held the low node above 0.12 V but
       did not change the fitted amplitude, and was not kept. The model is to take its
       rising and falling delays from a bank run with the 196.875 MHz sine
       itself.
     - Sine bench at tt; model bench (not built yet).
   * - S3
     - In power-down the self-biased amplifier output floats, and after a
       long sleep it can drift to mid-rail and bias the following inverter
       on, about 10 uA a slice at ff_hot.
     - blocks power-down current
     - An NMOS switch on PD parks the amplifier output low.
     - Powerdown bench, which starts from the DC operating point in
       power-down and also asserts PD during an evaluation.
   * - S4
     - At the slow and fast corners only missing codes were held, so a
       wrong code in a code's range, or a wake that settles on a wrong code,
       could pass.
     - blocks function at the corners
     - A code counts as missing if any sample in its input range reads more
       than 1 LSB from it, and wake and start-up settle on code 24 exactly.
     - Ramp, wake and startup benches at every corner.

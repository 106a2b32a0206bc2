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
       supply across it in power-down has a short series switch. The revised
       comparator drops the tail switches again (P1 to P10 below): a tail
       with its gate on VDD leaks 20 nA at ff_hot, less than the slow
       discharge of the node that its switch left floating.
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
     - The preamplifier outputs are equalised after each decision (finding
       D1). A back-to-back NMOS clamp tried first held the low node above
       0.12 V but did not change the fitted amplitude, and was not kept. The
       model is to take its rising and falling delays from a bank run with
       the 196.875 MHz sine itself.
     - Overdrive bench; sine bench at tt; model bench (not built yet).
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
       than 1 LSB from it, and wake and start-up settle within 1 LSB of
       code 24, as the specification's wake row allows (the wake script's
       tolerance of 1 LSB).
     - Ramp, wake and startup benches at every corner.

Review of the first cut
-----------------------

The first cut's netlists were read and its own benches and a few short
decks were run on it. The findings D1 to D6 below come from that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Comparator 30 on the 96.875 MHz, -0.5 dBFS sine at tt: between peaks
       OUTP rests at 0.04 V with its diode off, because once the pairs give
       that side nothing its bleed wins. At a peak 14 mV above threshold the
       differential output reaches only +10 mV and the comparator never
       fires; the sine codes span 2 to 29.
     - blocks SNDR near Nyquist, risks sndr
     - An equaliser switch shorts the preamplifier outputs from just after
       each decision until the clock falls, so every decision starts from a
       reset preamplifier and the memory of a full overdrive lasts at most
       one evaluation. The load nodes are still cut off by a full overdrive
       during tracking (finding C6), so the criterion kept is recovery.
       Kept with the revised comparator. The end comparators still miss
       the peaks at 196.875 MHz (23, 30 and 13 at tt, ss_cold and ff_hot on
       the extracted slice; 17, 30 and 14 after the post-amplifier resize),
       from bandwidth rather than memory at tt and ff_hot; at ss_cold a
       further cause seen in the whole converter, the post-amplifier's
       small timing margin, is not mended yet; open.
     - Overdrive bench at every corner (row overdrive_recovery, on the
       schematic and on the drawn slice); codes missing against an ideal
       quantiser in the sine bench (row sine_codes, tt).
   * - D2
     - Offset sigma 3.76 to 4.56 mV over the four samples, DNL up to
       1.57 LSB and one missing code, with the causes estimated.
     - blocks offset_sigma, dnl_mismatch, missing_codes
     - Shares measured by group (design notes, offset shares): the latch
       regeneration pair held about 80 % of the variance. It moved from
       1u/0.13u to 4u/0.3u and the latch mirrors to twice the load size.
       On the kept comparator's extracted slice: 2.27 to 3.25 mV, DNL 0.54
       to 0.78 LSB, no missing code. The offset row misses in one sample
       and stays open with the new share table. Input pairs at 40u met it
       (1.92 to 2.84 mV) but broke the ss_cold ramp and were not kept; with
       the resized post-amplifier they met it again (at most 2.33 mV) with
       the same ramp errors. After the resize the kept slice's four new
       draws give 2.19 to 3.68 mV and DNL 0.53 to 0.90 LSB.
     - Mismatch bench at tt; the share table and the attempts in the notes.
   * - D3
     - Preamplifier gain 1.9 at ff_hot to 4.1 at ss_cold, end pairs 30 mV
       into triode at ff_hot. The tail copied ISLICE 1.72 to 1.85 times and
       the bleed its reference 6.1 to 7.1 times, and the diode current is
       the small difference of the two.
     - risks offset and DNL at the corners
     - The bleed reference copies tail fingers through a replica of the
       input pairs, so it sits at the tails' drain voltage, and the bleeds
       and their reference use identical fingers and switch current
       density. The kept comparator gives 3.21, 3.54 and 2.76 on its
       extracted slice at the corners, and 2.89 to 3.47 at the crossings.
     - Preamp bench at every corner (row preamp_gain, at least 2.5); the
       crossings in the notes.
   * - D4
     - The ladder taps move 20 mV at mid-scale and 11 mV near comparator 28
       under the 96.875 MHz sine, a code-dependent delay of about 80 ps that
       costs an ideal quantiser 2.3 dB at 196.875 MHz.
     - risks model_sndr_nyquist
     - Measured on the kept comparator's extracted slice at 196.875 MHz:
       69 mV p-p at comparator 16 and 43 ps of clock skew from slice 1 to
       31, about 12 ps rms from the skew alone (44 ps after the
       post-amplifier resize). No mend yet, open.
     - Tap motion and clock bus skew in the 196.875 MHz run (make nyquist),
       recorded in the notes.
   * - D5
     - The whole converter at 196.875 MHz: 25.7 dB SNDR at tt and 18.2 dB
       at ss_cold, codes 4 to 27 and 8 to 22.
     - blocks an honest model_sndr_nyquist
     - Preamplifier bandwidth from 0.27 to 0.33 GHz to 0.35 to 0.56 GHz
       (twice the pair current, short loads); latch pairs at L = 0.3 um for
       ss_cold. Still short: the bandwidth needed for 1 dB of amplitude loss
       at ss_cold is about 0.5 GHz, with margin, and the drawn slice gives
       0.21 GHz there. make nyquist on it: 29.59 dB at tt, 4.03 dB at
       ss_cold. The drawn slice alone also decided wrong at ss_cold: its
       post-amplifier and hold stages were too small for their wires and
       its latch outputs coupled 11.2 fF to each other. Both were mended
       (design notes, post-amplifier timing at ss_cold), and make nyquist
       gives 29.53 dB at tt and 8.51 dB at ss_cold. The remaining errors at
       ss_cold appear only in the bank; with ideal bank clocks they vanish
       and with ideal ladder taps they stay. A probe shows the
       post-amplifier's self-biased stage still 0.8 ns from the clock edge
       to mid-rail when it starts from the other rail, so its margin at
       ss_cold is the next mend. Open.
     - make nyquist at tt and ss_cold, recorded in the notes; open in the
       open items under its own key.
   * - D6
     - 4.9 CPU s per simulated ns of the whole converter, one CI run about
       170 CPU minutes, about 90 minutes on 2 cores.
     - breaks CI on a 2-core machine
     - Cheaper decks, recorded in the CPU table of the notes.
     - The CPU table in the notes, bench by bench and corner by corner.

Review of the comparator change
-------------------------------

The change to the comparator (equaliser, tracked bleed reference, short
loads, latch at L = 0.3 um, smaller post-amplifier input devices) was read
before it was made, against the specification and the plan, with scratch
decks of one comparator. C1 to C7 are its findings. Its first version was
drawn and run through every bench and missed the ramp at ss_cold on its
extracted slice and the power-down current. Both were mended (P1 to P10
below and the design notes), and the revised comparator is the one in the
project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss_cold a 1 mV decision after an opposite 50 mV one repeats the
       previous decision: the latch resolves at 1.02 ns and the hold node
       moves only as the clock falls. The post-amplifier and hold latch take
       0.35 to 0.4 ns after the latch. A systematic latch offset of +1 to
       +1.5 mV at ss_cold and below -0.5 mV at ff_hot.
     - breaks the plan's 0.6 ns budget for 1 mV; a window of about 2 mV
       (0.16 LSB) at ss_cold
     - Open. With the smaller post-amplifier input devices 2 mV decisions
       are right at every corner and set the hold node 150 ps before the
       clock falls at ss_cold.
     - Scratch decision deck at +/-1 and 2 mV, in the notes; trip and ramp
       benches at ss_cold.
   * - C2
     - The offset estimate from the proposed sizes is 3.3 mV, with the
       bleeds' gm 1.7 times the pairs' (2.4 mV of it).
     - blocks offset_sigma
     - Bleeds at L = 2 um with twice the fingers, latch mirrors at twice the
       load size. A 24-sample scratch run gave about 3.1 mV.
     - Mismatch bench at tt.
   * - C3
     - Wake at ss_cold: ISLICE settles to 1 % in 18.5 ns (11.5 ns before) and
       the bleed gate node in 34.5 ns; the preamplifier gain stays low for
       about 15 ns.
     - minor, risks wake_fast
     - None yet; the wake rows are judged on the whole converter.
     - Wake bench at every corner.
   * - C4
     - The switched clock load per slice doubles (CLK 17.9 fF, CLKB
       19.5 fF), so the bank clock lines carry about 0.7 pF.
     - minor, risks the delay-spread budget and the ss_cold edges
     - The first inverter of the equaliser delay was made minimum size and
       the NOR smaller. Generating EQ once in the clock buffer was not done,
       to keep the slice's ports.
     - Clock bus skew in make nyquist.
   * - C5
     - At comparator 31's trip point the tail keeps 24 mV of saturation
       margin at ss_cold (103 mV before) and 7 mV at the ff_low_hot crossing;
       one replica half is in triode at ff_hot.
     - minor
     - Open.
     - Preamp bench at every corner and the crossings.
   * - C6
     - With +200 mV on one comparator the starved load stays at 0.12 V for
       the whole reset phase; only the equaliser brings the outputs together.
     - minor
     - The row is the recovery criterion (missed decisions), not the
       absence of a cut-off load.
     - Overdrive bench.
   * - C7
     - Each comparator draws 63 uA p-p from its input at full overdrive as
       the equaliser closes, about 1 mV on the input at the sampling instant
       for 31 comparators (estimate).
     - minor, estimated
     - None unless a bank run shows more.
     - Trip bench; sine benches.

Review of the power-down change
-------------------------------

The revised comparator's power-down scheme was changed after its first
version drew 21.2 uA at ff_hot: the tails, the bleed reference's copy and
the slice diode lost their series switches, the common sources (with their
wells) are pulled to ground in power-down, the latch cascodes take PDB on
their gates and two small PMOS hold the latch outputs at VDD. The change was
read against the specification and the plan with one scratch wake deck of
comparator 24 at ss_cold on the schematic (three-quarter scale sine, the
30 other slices' clock and PD loads estimated). P1 to P10 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A pull-down on the bleed gate node nb (part of the change as read)
       starts it from ground. The 20 uA reference then charges all bleed
       gates, and the preamplifier gain stays below 1 until 26 ns and below
       2.5 until 43 ns after PD falls at ss_cold, with the load common mode
       at 0.70 V (0.44 V final).
     - breaks the gain just after wake
     - The pull-down was dropped, since the bleeds have series switches. nb
       then rests at 0.24 V in power-down. The same deck gives the preamp
       output difference at 80 % of its final value 40 ns after release
       and 95 % at 55 ns. A reference of 8 fingers against the 30 of each
       bleed (40 uA, replica pair at twice the width) gives 80 % at 30 ns
       and 93 % at 35 ns on the same deck, with the preamp bench's gains
       unchanged on the schematic (3.20, 3.54 and 2.75), for about 0.7 mW
       more at tt. It has not been drawn; open.
     - Wake bench at every corner; scratch wake deck in the notes.
   * - P2
     - The wake bench reads codes within 1 LSB and has no mismatch, so it
       can pass while the preamplifier gain is still low.
     - should check
     - Open. A settling measure of the preamplifier belongs in the wake
       bench once the reference of P1 is mended.
     - Open item in the pending list.
   * - P3
     - The 4:1 tails put 80 um2 of gate on ISLICE. The bias bench's slice
       load still had the first cut's 40u tails and 5u bleed mirror.
     - bias rows unchecked for the revision
     - The load has the 80u tails and the 10u two-finger reference mirror.
       The bias bench at ss_cold gives a start ratio of 1 and 2.62 ns of
       settling on it.
     - Bias bench at every corner.
   * - P4
     - At release, BIASP falls and kicks the grounded common sources to
       -0.10 V through the tails' Cgd. At power-down entry PD rises before
       PDB falls, so the pull-downs ground the common sources while the
       tails still conduct, about 10 mA for the bank for 1 to 2 ns
       (estimate).
     - note
     - None. The forward bias is too small to matter and the entry current
       is a transient.
     - Powerdown bench at ff_hot (entry during an evaluation).
   * - P5
     - The tails hold the whole supply in power-down (20 nA each at
       ff_hot), and rm, the replica's well and the latch mirror drains
       still float.
     - note
     - None. They leak toward their rest level, not from the supply.
     - Powerdown bench at ff_hot.
   * - P6
     - The new devices leak in operation: the common-source pull-downs sit
       on 0.79 to 0.88 V and the latch pull-ups on the latch outputs.
     - note
     - nA against the 160 uA tails, common mode to each pair. The layout
       places the two latch pull-ups over the two cascodes, one a side.
     - Trip and mismatch benches on the extracted slice.
   * - P7
     - PDB also drives the 240u REFL switches, and regeneration now kicks
       it through the cascodes' Cgd.
     - should check
     - Open.
     - Probe of PDB in a sine run, not yet run.
   * - P8
     - Without the switches the tails' Vds grows, but the copy ratio to the
       slice diode and the reference must hold at every corner. Tail Vds at
       ss_cold is 0.20 and 0.29 V against 0.54 V on the diode.
     - should check
     - The preamp bench gives 3.21 to 3.54 on the extracted slice at the
       three corners, above the first version's figures.
     - Preamp bench at every corner and the crossings.
   * - P9
     - The notes, R8 above and the clock buffer's comments still described
       the switches and the first comparator.
     - documents
     - Notes and review rewritten, and the clock buffer's PD driver
       comment gives the bank's load as about 0.7 pF.
     - This section.
   * - P10
     - The first version's extracted power-down current differed from its
       schematic one, so a schematic run alone does not close the row.
     - should check
     - The sign-off configuration simulates the extracted slice.
     - Powerdown bench at ff_hot, extracted.

Review of the drawn slice
-------------------------

The drawn slice's netlists, benches and notes were read, and its own
benches and scratch copies of them were run on its extracted netlist. E1 to
E8 are the findings. Three trial changes tested the causes named first (about
1.3 times the slice current at ss_cold, the latch cascodes gated by CLK, and
both): on the 96.875 MHz sine at ss_cold they gave 14.8, 9.7 and 10.6 dB
against 15.1 dB, and a bench clock with a 60 % high phase gave 23.8 dB, which
put the failure in the evaluation phase (E8). The figures under "Covered by"
come from the runs of the revised evaluation chain on its redrawn, extracted
slice, named in the design notes (evaluation chain revision).

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At ss_cold each load node gets 97 uA from the pairs and loses 93 uA
       to its bleed, so the diode keeps 4 uA. One diode cuts off about
       1.2 LSB past threshold and the bleed pulls its node to 0.03 V at
       ss_cold (0.09 V at tt, 0.16 V at ff_hot), far below half its rest
       level, and it recovers over nanoseconds.
     - risks the overdrive row and recovery near Nyquist
     - Cross-connected NMOS followers from VDD (xclp, xcln, 2u/0.5u) feed
       each output from the other, off at rest. The starved node now stops
       about a threshold below its partner. The budget of half the rest
       level is not met: the follower cannot hold the node higher without
       a lower threshold than the kit's lv devices give at 2u/0.5u, and
       wider or longer followers load the nodes that set the bandwidth.
       Open.
     - Row load_node_floor (model bench's bank run, every corner): 0.313, 0.198 and
       0.465 of the rest level at tt, ss_cold and ff_hot (lowest node
       0.125, 0.076 and 0.188 V); open.
   * - E2
     - The latch's input mirrors stay connected through reset, so under
       overdrive the outputs stand 25 to 87 mV apart at the end of reset at
       ss_cold and the mid-rail reset does not happen.
     - risks the technique and the decision time
     - Reset gates 1.5 times wider (6u and 9u at 0.2 um). Shorting the
       mirror drains to each other through reset brought the split to 12 to
       19 mV but slowed every decision at ss_cold (scratch, design notes),
       so it was not kept. The split that remains is in the sign of the
       preamplifier's latest output and is printed beside the decision
       time.
     - Figure reset_split_mv of the model bench's bank run: 89.6, 81.1
       and 78.3 mV at tt, ss_cold and ff_hot on gear integration.
   * - E3
     - The diode current is a 4 % difference of two currents near 95 uA at
       ss_cold, and reference and bleed mismatch can take it near zero in
       some comparator of a die.
     - risks DNL, missing codes and the model's delays at ss_cold
     - Recorded, no fix yet: at ss_cold on the schematic with the trip
       points held and the clock in reset, the smallest diode current over
       the 62 loads of four mismatch samples is 0.70 to 1.39 uA against
       3.16 uA without mismatch (mean 4.9 uA). Of the four-sample trip run
       at ss_cold one sample ran through, with an offset sigma of 7.2 mV
       against 3.05 mV at tt for the same seed; two lost comparators
       outside the bench's search window (notes). The larger bleed
       reference that the finding asks for is open.
     - Scratch diode-current run (smallest 0.70 uA) and the mismatch
       bench at ss_cold, recorded in the notes; open item diode_current.
   * - E4
     - The overdrive bench loaded the clock buffer with two slices and
       155 fF a line, about a fifth of the bank's clock load.
     - risks the overdrive row
     - The bench's clock lines carry 1.09 pF and 1.19 pF, the other 29
       slices' share of the charge that the bank draws at each edge at tt
       (1.40 pC on CLK, 1.52 pC on CLKB), and reach the two slices through
       the bus resistance of 14 slices.
     - Overdrive bench at every corner: 19 of 30, 30 of 30 and 14 of 30
       peaks missed at tt, ss_cold and ff_hot (row overdrive_recovery,
       open).
   * - E5
     - Finding S4 said that wake and start-up settle on code 24 exactly,
       but the benches allow the specification's 1 LSB.
     - minor
     - The text of S4 is corrected.
     - This table.
   * - E6
     - The bank clock was driven from slice 1 and reached slice 31 44 ps
       later, while the input bus had its own delay profile.
     - risks model_sndr_nyquist
     - The clock and input buses are fed at slice 16, and the clock lines
       are 1.2 um wide (1.5 ohm a slice). The clock's spread over the bank
       and the input bus's delay to the ends are both about 7 to 8 ps.
     - Row clock_skew: 7.8, 7.4 and 7.8 ps at tt, ss_cold and ff_hot, with
       input_skew_ps 7.3, 7.0 and 7.8 ps; make nyquist 6.9 to 8.3 ps.
   * - E7
     - One clean-clone CI run cost 128.5 CPU minutes before the model, the
       logic, the flow and two more faults.
     - risks CI on a 2-core machine
     - The CPU table in the notes is measured again bench by bench on the
       extracted slice. The bank alone runs for 70 ns, once a corner, for
       both the decision rows and the model's fit; the start-up, ramp and
       sine decks run on trapezoidal integration and KLU (31 % less CPU),
       and CI runs at most four sign-off runs at a time.
     - CPU table in the notes (CPU of CI with the model), from the
       clean-clone CI runs: 134.7 CPU minutes with the decision, logic and
       flow benches, 167.4 CPU minutes with the model's runs on all eight
       cores, and 144.4 and 132.3 CPU minutes with the cheaper decks and
       four runs at a time (commits a9659e2 and 34d8a88).
   * - E8
     - At ss_cold the self-biased amplifier rests at a rail through reset
       and slews across the supply after a decision of the other sign, so
       the hold node is still mid-swing when the clock falls and the
       comparator keeps its old decision: 15.1 dB at 96.875 MHz and 8.5 dB
       at 196.875 MHz.
     - blocks the converter at ss_cold
     - The amplifier is reset to its own trip point, the inverter before
       the hold latch is gone, and the hold latch is driven from the clock
       delayed by one gate (A1 to A5 and B1 to B7 below).
     - Row evaluation_chain: 0.481, 0.849 and 0.322 ns at tt, ss_cold and
       ff_hot. Row decision_time: 0.498 and 0.347 ns at tt and ff_hot,
       missed at ss_cold (2.5 ns from six decisions after a full swing,
       the preamplifier's recovery). make nyquist: 30.9, 30.3 and 30.9 dB
       at 96.875 MHz, 29.8, 26.9 and 29.6 dB at 196.875 MHz (ss_cold at
       196.875 MHz open).

Review of the evaluation-chain revision
---------------------------------------

The mend of E8 was read twice before it was built as it stands, against the
specification and the plan, with the proposal's scratch runs of the whole
bank. A1 to A5 are the findings of the first reading, on a version with a
doubled amplifier and latch tail and an inverter before the hold latch. B1
to B7 are those of the second reading, on the version that was then drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - make nyquist measured the clock skew from slice 1 to slice 31, which
       reads near zero once the bus is fed at slice 16.
     - risks the skew record
     - The deck measures from slice 16 to the later end, and the decision
       bench takes the spread over all 31 slices.
     - make nyquist; row clock_skew.
   * - A2
     - With doubled reset gates and tail the centre-fed clock still spread
       17 to 20 ps against the 15 ps budget.
     - risks the skew budget
     - The latch tail stays at 4u, the reset gates grow 1.5 times, and the
       clock lines are 1.2 um wide.
     - Row clock_skew: 7.4 to 7.8 ps at the corners.
   * - A3
     - The doubled amplifier, reset to its trip point, and the inverter
       behind it that crowbars through every reset phase would take the
       analog power to about 22.1 mW at tt.
     - blocks analog_power
     - The amplifier is 1.5 times the first cut's sizes and the inverter is
       removed; the clocked inverter, off through reset, takes the
       amplifier output.
     - Row analog_power: 21.66 mW at tt.
   * - A4
     - The layout still held the old sizes, so LVS would fail.
     - blocks the slice's sign-off
     - The slice is redrawn.
     - signoff/slice.toml: DRC clean, 78 devices and 14 ports match.
   * - A5
     - Counting only evaluations whose preamplifier output keeps 31 mV of
       one sign hides slow decisions whose input is 1 to 2 LSB from the
       threshold at the sampling instant.
     - risks decision_time
     - The row also takes every evaluation with at least 1 LSB at a
       bank-wide fitted aperture, and a latch that decides against either
       sign counts the whole period.
     - Row decision_time; tests of scripts/decision.tcl.
   * - B1
     - The followers stop the starved node near 0.08 V at ss_cold, about a
       fifth of its rest level, so the E1 budget is missed, and no row held
       it.
     - risks overdrive_recovery
     - The row load_node_floor holds the lowest node against the
       comparator's own rest level. Not met; see E1.
     - Row load_node_floor; open item load_node_floor.
   * - B2
     - The amplifier's reset level follows the latch's common mode and
       spreads 0.39 to 0.64 V at ss_cold, so from the clock edge the
       clocked inverter drove about one hold node in 25 the wrong way until
       the amplifier moved; those decisions took up to 0.99 ns.
     - risks decision_time
     - Both halves of the clocked inverter are enabled by the clock delayed
       by one gate (HE and its complement HEB), 0.26 ns late at ss_cold.
       Gating it with the equaliser's own signal was tried and gave
       1.05 ns, because that signal rises 0.82 ns after the edge at
       ss_cold.
     - Row evaluation_chain (0.849 ns at ss_cold, 1.05 ns with the
       equaliser's signal, 0.98 ns without a hold enable); figure
       hold_excursions 1, 0 and 1 at tt, ss_cold and ff_hot.
   * - B3
     - The row could pass a decision that is wrong for the input.
     - risks decision_time
     - As A5.
     - As A5.
   * - B4
     - At ss_cold about one evaluation in 20 starts with the latch up to
       20 mV against its own decision, and those are the slow ones.
     - risks decision_time
     - The split is printed; the decision time that it costs is inside
       the row.
     - Row decision_time; figure reset_split_mv.
   * - B5
     - The followers and the three-high clocked inverter add leakage paths
       in power-down (about 2 uA at ff_hot by hand).
     - note
     - None.
     - Row powerdown_current: 6.62 uA at ff_hot (4.76 uA before).
   * - B6
     - The analog power margin at tt is thin.
     - risks analog_power
     - Read from the sine bench at tt: 21.66 mW against 22 mW.
     - Row analog_power.
   * - B7
     - No row held the clock skew.
     - minor
     - Row clock_skew at every corner.
     - Row clock_skew.

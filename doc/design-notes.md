# regflash design notes

These notes record the design choices of the first cut, the operating points
behind them, every design failure with its cause and fix, and the CPU cost of
each testbench. Figures name the run that made them. All of them come from
schematic simulation (sg13_lv MOS and rppd from the kit, estimated wire
loads); nothing here is extracted or from the model yet.

## Input common mode and pair polarity

We use PMOS input pairs at an input common mode of 0.25 V, so REFH is 0.35 V
and REFL 0.15 V. PMOS pairs need about a third of the NMOS area for the same
threshold mismatch in this kit, and at a low common mode they leave the NMOS
diode loads room below their drains.

The plan's 0.20 V assumed |Vth,p| near 0.57 V. The kit's lv PMOS at
L = 0.5 um measures 0.44 V at ss_cold and 0.28 V at ff_hot, so the drain
limit of a pair (lowest gate plus |Vth,p|) sits lower than planned, and at
0.20 V the pair of comparator 1 left saturation at ff_hot. Raising the common
mode by 50 mV moves that limit up and takes the same 50 mV from the tail,
where ss_cold has it to spare.

Saturation margins (Vds - Vdsat) from an operating point of one preamplifier
with its slice bias diode, at the trip points of comparators 1, 16 and 31
(scratch deck of the preamplifier with the bias current that the bias
generator gives at each corner):

| corner | bias current | lowest pair margin | lowest tail margin | load voltage |
|---|---|---|---|---|
| ss_cold, 1.08 V | 24.3 uA | 169 mV | 103 mV | 0.384 V |
| tt, 1.2 V | 40.4 uA | 74 mV | 211 mV | 0.402 V |
| ff_hot, 1.32 V | 61.2 uA | -30 mV | 325 mV | 0.429 V |

Every pair is saturated at ss_cold, 1.08 V. At ff_hot the pair that sees
REFL + 6 mV (comparators 1 and 31) is 30 mV into triode because the bias
generator gives 1.5 times its typical current there, which raises the load
voltage. Its gain falls to 1.9 but the comparator still decides correctly.
With a fixed 40 uA the same margin is +11 mV, and at a common mode of 0.20 V
it is -39 mV. Tightening the bias spread is the fix that the corner work
will take up.

## Operating points

### Preamplifier gain
Differential gain d(OUTP - OUTN)/d(vin) at the trip point, from a DC sweep of
the same scratch deck:

| corner | comparator 1 | comparator 16 | comparator 31 | diode current |
|---|---|---|---|---|
| tt | 2.64 | 2.69 | 2.64 | 13.3 uA |
| ss_cold | 4.10 | 4.06 | 4.10 | 3.5 uA |
| ff_hot | 1.91 | 2.28 | 1.91 | 27.1 uA |

The gain target of 2.5 holds at tt and ss_cold only. The bleed share tracks
the tail current through a quarter-size copy, but the two see different drain
voltages, so the diode keeps 3.5 uA at ss_cold and 27 uA at ff_hot. A larger
gain at ff_hot and a larger diode current at ss_cold both need the bleed
reference to follow the tail more closely.

### Post-amplifier bias window
From an operating point of one comparator in reset at ss_cold, 1.08 V, with
24.3 uA of slice bias: Vth,n = 0.385 V and |Vth,p| = 0.448 V for the input
devices (L = 0.5 um), so VDD - Vth,n - |Vth,p| = 0.247 V, above the 0.15 V
that the plan requires. The amplifier draws 4.9 uA in reset there.

### Bias generator
From the bias bench in the first sign-off run (schematic), the current of one
slice output, the loop settling after a charge kick, the time from PD
release to 1 % of the final current, and the bias block's own power-down
current:

| corner | ISLICE | start_ratio | settle_ns | wake to 1 % | power-down |
|---|---|---|---|---|---|
| tt | 41.2 uA | 1 | 2.28 | 2.34 ns | 0.5 nA |
| ss_cold | 24.3 uA | 1 | 2.62 | 3.39 ns | 0.02 nA |
| ff_hot | 63.3 uA | 1 | 2.01 | 1.92 ns | 33 nA |

The current spreads 0.6 to 1.5 times typical over the corners, wider than the
0.7 that the plan assumed. The load in that bench is the comparator's bias
input device for device (diode, park switch, tail and bleed-mirror gates) and
the bank's 100 fF of ISLICE wire, because 93 whole comparators over a 10 us
ramp would not fit the CI time.

## Changes from the plan

- The input common mode is 0.25 V, not 0.20 V, for the pair saturation
  margins given above; REFH and REFL move with it.
- The post-amplifier holds its output in a clocked latch through the reset
  phase and takes CLK and CLKB, so the comparator outputs stay valid from
  one decision to the next. The encoder captures them on the rising edge
  that starts the next evaluation instead of the falling edge, and its
  output register loads on the following rising edge. A code appears three
  clocks after its sample in the benches' sampling.
- The self-biased amplifier output is parked low by a PD switch, and the
  preamplifier loads are parked at ground, so no node of the comparator
  floats in power-down.
- The preamplifier takes PD as well as PDB, for the PMOS switches in its
  tails and bleed reference.
- The clock buffer also buffers PD and PDB for the bank (ports PDBUF and
  PDB), and the bias generator makes its own PDB.
- The ladder switches are 120u/0.13u NMOS devices at the REFL end of each
  ladder, placed in the bank.
- The bias generator drives its sinks from an output diode outside the core
  loop and has a one-shot wake kick; see the failures below.

## Design failures

Each entry gives what was seen, its cause and the fix.

- **Preamplifier gain of 1 with the first load sizes.** A 6u/1u diode with a
  4:1 tail copy carried 82 uA at 0.53 V, the gain was 1.0 and the pairs of the
  end comparators left saturation. The tail copy was halved to 2:1 and the
  diode narrowed to 3u/1u, so it runs at about 13 uA in strong inversion near
  0.40 V.
- **A wider or shorter bleed cost gain or saturation.** Bleeds of 6u/1u gave
  the diode more of the current and the gain fell to 2.0 at ff_hot with a
  pair out of saturation. The 12u/2u bleed stayed.
- **Comparator hysteresis of about 2 mV.** A ramp through one comparator
  tripped at +2.9 mV going up and -1.6 mV going down (1u reset gate). The
  1u transmission gate left 8 mV of the last decision on the latch after the
  1.25 ns reset phase, and the latch swing kicked the preamplifier outputs by
  24 mV through the mirror overlap, of which 2.8 mV remained at the next
  decision. A 4u reset gate and cascoded mirrors brought it to +2.9/-1.4 mV
  at tt and +1.0/-0.8 mV at ss_cold, which includes about 0.4 mV of ramp
  delay. The rest comes from the preamplifier's 0.5 ns recovery.
- **Current drawn after PD rose from an active state.** The powerdown bench
  read 72 uA at ff_hot 15 ns after PD was asserted during an evaluation,
  against 5 uA from the power-down operating point. The preamplifier loads
  discharged only through their own diodes and the latch mirrors copied that
  tail. Small PD switches now park both loads at ground, and the reading fell
  to 15.7 uA, still decaying towards the 4.3 uA of the long sleep.
- **Ladder span short by 4 %.** Comparator 1 tripped at -180 mV against
  -187.5 mV. The 60u ladder switches and the 2 ohm reference sources took
  about 22 ohm from each 528 ohm ladder. The switches were doubled to 120u;
  the gain error is now -2.7 % (trip bench at tt), and the comparator offsets
  are taken against the measured tap voltages so that it is not counted as
  offset.
- **Encoder capture too early for slow decisions.** In the first sine run
  the comparator outputs settled up to 0.98 ns after the bank clock rose,
  which itself lags the CLK pin by 0.32 ns, so the capture at the falling
  edge (1.25 ns after the pin) took some bits from the previous sample. The
  slices hold every decision through the reset phase, so the capture and the
  output register moved to the rising edge, near the middle of the valid
  window. The benches now sample the code 0.2 ns ahead of each rising edge,
  and the code follows its sample by three clocks.
- **Threshold motion at the ladder taps.** In the sine run at tt the
  threshold of comparator 16 (REFP - REFN at its taps) swung by +/-20 mV, and
  that of comparator 28 by about +/-11 mV, in proportion to the input slope.
  The plan expected about 6 mV. Being proportional to slope it acts as a
  delay of about 0.17 ns, nearly equal across the bank, but it is three times
  the estimate.

The next five entries come from scratch runs of the bias generator alone
under stand-in slice loads (a 4u/0.5u PMOS diode and 175 fF a slice), and
the last from a scratch deck of the clock buffer alone driving 0.45 pF on
CLK and CLKB, with CLKIN through 50 ohm and 50 ps edges.

- **Bias sinks on the core diode settled slowly.** With the 31 sinks on the
  beta-multiplier's own NMOS diode, the current took 4 to 5 ns a time
  constant at ss_cold, because the core's positive feedback (loop gain about
  0.7) cuts that node's conductance about threefold. The sinks now hang on
  their own 100 uA output diode, fed from the core's PMOS line and outside
  the loop.
- **A static start-up alone left the core nearly off after PD.** A diode
  stack between the core gates stopped injecting at ss_cold with 0.5 V
  between them, and the core was still nearly off 40 ns after release. The
  stack stays for supply ramps, and a one-shot kick, precharged in
  power-down and discharged once the sink gate line passes a threshold,
  pulls the PMOS line down and charges the sink gate line after each
  release.
- **The first kick overshot by 2.2 times.** Its source node coupled the kick
  gate down on release. The switch moved to the top of the kick stack, the
  kick on the PMOS line became smaller, the gate line got its own injector
  and the core L went to 0.3 um.
- **Sinks of 2u/1u made the gate line slow.** They gave 0.55 pF of gate and
  1.2 ns a time constant at ss_cold. Sinks of 1u/0.5u keep W/L, have a
  quarter of the gate, and cost 4.4 mV of threshold sigma and an output
  resistance near 80 kohm; each stays saturated at ss_cold.
- **Bias current spread of 0.6 to 1.5 times typical.** A moderate-inversion
  core was worse (0.43 times at ss_cold); K = 8 in strong inversion was the
  best variant run.
- **Clock buffer misses its own targets at ss_cold.** Into 0.45 pF on each
  of CLK and CLKB it gives 79 to 85 ps edges against 60 ps, and 10 to 14.5 ps
  of CLK/CLKB skew against 10 ps; both are met at tt and ff_hot. Larger final
  drivers did not help because the pre-drivers set the edge. It draws
  1.35 mW at tt against a 0.4 mW budget line, which the two loads alone
  (0.52 mW of CV^2 f) already exceed.

## Testbench traps

- `compose NAME values a b c` reads its list as an expression, so a value
  with a leading minus was subtracted from the one before it. Each value is
  now written in parentheses.
- A `let` after a transient creates its vector in the transient's plot and
  hides the one of the same name in the constants plot. The trip bench keeps
  its search vectors in the constants plot, passes decisions through shell
  variables and destroys each transient plot.
- Any XSPICE device in a deck makes ngspice lower trtol from 7 to 1 for the
  whole circuit, and says so in its log ("Reducing trtol to 1 for xspice 'A'
  devices"). The encoder's bridges are such devices, so the first decks ran
  at trtol = 1, where a 100 ps maximum step was slower than 20 ps because
  steps were rejected at every clock edge. `set xtrtol=7` in the control
  block (a control variable, not an option) restores the default, and the
  whole-converter decks now use a 40 ps maximum step. reltol = 1e-4 took 1.6
  times the CPU time of the default.
- The operating point of the power-down deck leaves latches metastable: the
  converter draws 889 uA at t = 0 at ff_hot. With the 40 ps maximum step
  they resolve within the first nanosecond, but without a maximum step
  (1 ns steps) they stayed, and the first sleep window read 889 uA instead
  of 4.3 uA.
- `>` in a control line redirects output to a file; the decks compare with
  `gt`, `ge`, `lt` and `eq`.
- vlnggen takes the library name only from a `.v` source and exits 0 when it
  fails. The Makefile checks for the library and for the port order of the
  generated inputs.h and outputs.h.
- d_cosim sends vectors most significant bit first, so the wrapper's `t` is
  wired from T30 down to T0 and `code` from CODE4 down to CODE0.

## First sign-off run

The figures below come from `signoff run signoff/regflash.toml` on the
schematic, the run recorded in the README's table.

- **Function.** The ramp gives no code error and no missing code at any
  corner, and start-up is valid within 10 ns of the supply reaching its
  final value at ss_cold (0 ns at tt and ff_hot).
- **Sine at tt.** SNDR is 29.7 dB and SFDR 36.1 dB. The codes span 2 to 29
  and the fitted amplitude is 13.8 codes against 15.1 for the input, while
  the residual after the fit is 0.32 LSB rms. The ladder's -2.7 % gain error
  explains about a third of that 8.6 % compression. We attribute the rest to
  the end comparators missing the peaks after deep overdrive (second review,
  S2), because the slow ramp through the same comparators has no code error.
  A clamp of two 6u/1u NMOS diodes between the preamplifier outputs held the
  low node above 0.12 V but left the fitted amplitude at 13.6 codes, the
  same as without it (both scratch runs still had the falling-edge capture),
  so it was not kept.
- **Mismatch at tt (R1).** Offset sigma is 3.76 to 4.56 mV over the four
  samples, DNL 0.77 to 1.57 LSB and up to one missing code, so the three
  mismatch rows are open. The plan's 2.1 mV budget left out the latch's own
  pair (1u/0.13u devices, about 10.8 mV of threshold sigma each at
  3.9 mV um), which is referred to the input through the mirror gm and the
  preamplifier gain, and the bleeds, whose gm (0.47 mS at tt, from the
  preamplifier's operating point) is close to that of an input device
  (0.48 mS), so their mismatch reaches the input nearly undivided. Both are
  the next sizing steps; these two contributions are estimates, not
  separate mismatch runs.
- **Ladder.** The trip bench reads a ladder gain error of -2.7 % at tt,
  -3.0 % at ss_cold and -2.8 % at ff_hot, and a mean offset of 0.73 to
  1.35 mV, with DNL of 0.030 to 0.034 LSB.
- **Power-down (R5, R8, S3).** At ff_hot the converter draws 4.3 uA from the
  power-down operating point with the clock held low, 4.2 uA with it held
  high, and 15.7 uA and 9.2 uA 15 to 50 ns after PD was asserted during an
  evaluation (clock held high, then low). The row takes the worst, 15.7 uA.
- **Operating points by transient.** signoff notes that the start-up and
  bias decks reach their operating point only through ngspice's transient
  fallback. Both start with the supply at 0 V, where every node is at
  ground, so this is expected there.

## Simulation cost

Nearly all of the CPU time of a whole-converter deck goes into the kit's PSP
models of about 1,900 transistors, which are evaluated at every Newton
iteration. The matrix load takes 80 % of the analysis time and the
factorisation 12 %, so the cost follows the number of iterations, and that is
set by the timepoints, the rejected steps and the iterations a step needs.
The decks of the first sign-off run took 85 accepted timepoints per simulated
ns at tt, rejected a fifth of their steps and needed 3.3 iterations a step,
mostly because ngspice ran them at trtol = 1 (see the testbench traps).

### Changes to the decks

We tried each change on a 40 ns cut of the sine deck at tt (the deck of the
first sign-off run with its transient stopped at 40 ns), one after the
other, and kept it only where the cut's 18 codes and its power held. The
table gives Newton iterations, because CPU seconds depend on the machine's
load.

| deck of the cut | iterations | timepoints (rejected) | power | kept |
|---|---|---|---|---|
| first sign-off run: trtol 1, 20 ps maximum step | 14,085 | 4,203 (820) | 10.629 mW | |
| trtol back to 7 | 9,583 | 2,633 (253) | 10.624 mW | yes, 1.47 times |
| as above, 40 ps maximum step | 7,816 | 1,983 (308) | 10.619 mW | yes, 1.23 times |
| as above, 100 ps maximum step | 7,627 | 1,753 (355) | 10.623 mW | no, 2 % |
| 40 ps, abstol 1e-10 and vntol 1e-5 | 7,614 | 1,987 (310) | 10.619 mW | no, 3 % |
| 40 ps, clock from a smooth source | 7,418 | 1,809 (348) | 10.618 mW | no, 5 % |
| 40 ps, trapezoidal integration | 6,333 | 1,558 (166) | 10.651 mW | no |

- With the 40 ps maximum the quiet part of each clock period costs half the
  timepoints it did. The rest fall in the 0.5 ns after each clock edge
  (clock buffer, latch regeneration, reset), where the truncation error sets
  steps of 10 to 15 ps. With a 100 ps maximum three quarters of all
  timepoints lay there, so a longer maximum gains little.
- The smooth clock was a tanh of a sine with 50 ps from 10 to 90 %, which
  sets no breakpoints. It saved 5 %, so the pulse source stays.
- Trapezoidal integration saved 19 % but moved the power by 0.3 %, where
  every other change moved it by less than 0.1 %, and gear was chosen for
  robustness against 'timestep too small' at the corners.
- Slower dac_bridge edges on the code outputs (50 ps instead of 1 ps) left
  every count unchanged, because the bridges set no breakpoints.
- KLU gave the same iterations and figures on the cut and cut the
  factorisation from 11.8 s to 3.9 s, about 7 % of the CPU time. The sine,
  ramp, wake, power-down and trip decks use it. The start-up deck does not,
  because under KLU's round-off the start-up during the supply ramp ran
  differently and the code at ss_cold settled one clock later (valid_ns 12.5
  against 10, with a 20 ps and a 40 ps maximum step alike). The default
  solver gave 10 with trtol 1 or 7 and a 19, 20 or 40 ps maximum step. KLU
  took about 100 s from each start-up run at similar load.
- The trip deck had a 5 ps maximum step (its print step) and reltol = 1e-4.
  At tt a 20 ps maximum cut the iterations from 19,263 to 14,816, and the
  default reltol then to 9,647. Four trip points moved by one bisection step
  (47 uV), the tap voltages by up to 50 uV, and DNL stayed at 0.030 LSB. The
  operating point before each search step (gmin stepping) now takes two
  fifths of the iterations.
- The power-down deck keeps a maximum step, because without one the latches
  left metastable by the operating point did not resolve (see the testbench
  traps). Dropping the encoder from it would save nothing measurable once
  trtol is restored, so it keeps the whole converter.
- The start-up record ends 60 ns after the supply ramp instead of 100 ns,
  and the wake record 45 ns after the release instead of 70 ns. At ss_cold,
  the slowest corner of both, the code is at 24 from 10 ns after the ramp to
  the end (20 samples) and from 17.5 ns after the release to the end (11
  samples). A start-up later than about 55 ns or a wake later than about
  40 ns now fails as never settled instead of being read.

### CPU time by bench

CPU seconds are user plus system time of `signoff sim signoff/regflash.toml
BENCH --corner CORNER` and its children (ngspice and the post script) under
`/usr/bin/time`, on the schematic. The first decks are those of the first
sign-off run, the present decks those of this section. The columns of other
runs count the other ngspice runs on the 8 cores just before each run
started and just after it ended, or give the load average where the count
was not taken. Both sets ran in the same two hours. The bias deck is
unchanged, so one run at each corner stands in both columns.

| bench | corner | simulated, first / present | CPU s, first decks | other runs | CPU s, present decks | other runs |
|---|---|---|---|---|---|---|
| sine | tt | 330 ns | 1419 | 0, about 10 | 799 | 6, 9 |
| start-up | tt | 300 ns / 260 ns | 1084 | 10, about 9 | 554 | 8, 3 |
| start-up | ss_cold | 300 ns / 260 ns | 976 | 0, 10 | 582 | 8, 2 |
| start-up | ff_hot | 300 ns / 260 ns | 1135 | 8, 8 | 574 | 2, 10 |
| ramp | tt | 190 ns | 901 | 7, 9 | 443 | 9, 3 |
| ramp | ss_cold | 190 ns | 1107 | 8, 3 | 443 | 3, 5 |
| ramp | ff_hot | 190 ns | 943 | 10, 8 | 495 | 5, 9 |
| mismatch | tt | 4 samples as trip | 1099 | 10, 8 | 498 | 6, 3 |
| trip | tt | 10 searches of 2.4 ns | 263 | 9, 5 | 129 | 8, 9 |
| trip | ss_cold | 10 searches of 2.4 ns | 287 | 3, 10 | 149 | 9, 8 |
| trip | ff_hot | 10 searches of 2.4 ns | 283 | 10, 10 | 118 | 8, 8 |
| wake | tt | 75 ns / 50 ns | 370 | 3, 10 | 137 | 8, 10 |
| wake | ss_cold | 75 ns / 50 ns | 409 | 9, 9 | 114 | 8, 10 |
| wake | ff_hot | 75 ns / 50 ns | 369 | 10, 9 | 113 | 10, 8 |
| power-down | ff_hot | 130 ns | 346 | 5, 8 | 144 | 8, 8 |
| bias | tt | 10.56 us | 52 | 3, 3 | 52 | 3, 3 |
| bias | ss_cold | 10.56 us | 54 | 3, 3 | 54 | 3, 3 |
| bias | ff_hot | 10.56 us | 42 | 3, 3 | 42 | 3, 3 |
| sum | | | 11139 | | 5440 | |

At eight to ten runs on the 8 cores a run takes up to 1.3 times the CPU
seconds that it takes on a quieter machine. The start-up deck at ss_cold
needed 71,918 iterations in 976 s in a run that started on an idle machine,
and 73,247 in 1,319 s (19 ps maximum step) at a load of nine, so ratios are
safest between runs at the same load. The four mismatch samples ran one
after the other with the first decks (`-j 1`) and side by side with the
present ones.

One whole sign-off run (sine once, start-up, ramp, trip, wake and bias at
three corners, mismatch with four samples, power-down once) adds up to
11,139 CPU s (186 minutes) with the first decks and 5,440 CPU s (91
minutes) with the present ones, 2.0 times less. The whole converter now
costs 2.4 CPU s per simulated ns at tt (sine 799 s for 330 ns, ramp 443 s
for 190 ns) against 4.3 and 4.7 with the first decks. Of the 150 CPU minutes
of a CI run, about 60 are left for the extracted slice, the model, the
logic benches and the fault reruns, which should aim at the shortest bench
that catches them.

### Figures of the first and present decks

Every figure of the present decks is within the resolution of its bench of
the figure of the first decks, from the same runs as the table above. The
trip and mismatch figures move by up to three bisection steps (47 uV or
0.004 LSB each), and the start-up and wake times are whole clock periods.
The bias deck is unchanged.

| figure | corner | first decks | present decks |
|---|---|---|---|
| sine.sndr_db | tt | 29.678 | 29.678 |
| sine.analog_power_mw | tt | 10.622 | 10.611 |
| startup.valid_ns | tt, ss_cold, ff_hot | 0, 10, 0 | 0, 10, 0 |
| ramp.code_errors, ramp.missing_codes | every corner | 0, 0 | 0, 0 |
| wake.wake_ns | tt, ss_cold, ff_hot | 15, 17.5, 12.5 | 15, 17.5, 12.5 |
| powerdown.idd_ua | ff_hot | 15.706 | 15.696 |
| trip.dnl_max_lsb | tt, ss_cold, ff_hot | 0.0300, 0.0337, 0.0300 | 0.0300, 0.0300, 0.0300 |
| mismatch.offset_sigma_mv | samples 1 to 4 | 4.557, 3.991, 4.325, 3.757 | 4.541, 3.978, 4.305, 3.741 |
| mismatch.dnl_max_lsb | samples 1 to 4 | 1.568, 1.046, 1.054, 0.769 | 1.560, 1.039, 1.043, 0.765 |
| mismatch.missing_codes | samples 1 to 4 | 1, 0, 1, 0 | 1, 0, 1, 0 |

# regflash design notes

The first part of these notes is the design as it stands, block by block,
with the runs that show each operating point. The rest keeps the history in
the order it happened: the first cut and its failures, the offset shares,
the comparator revision, the evaluation chain revision, the CPU cost of each
testbench, the slice layout, the encoder's testbenches and flow, and the
real-number model. Figures
name the run that made them. They come from schematic simulation (sg13_lv
MOS and rppd from the kit, estimated wire loads) unless they say that they
come from an extracted slice, as those of the sign-off runs since the slice
was drawn do, or from the model, which says so.

## The design as it stands

Figures in this part come from `signoff sim signoff/regflash.toml BENCH
--corner C` on the extracted slice of the evaluation chain revision (00:10
to 01:45) unless they say otherwise, and are the same in the clean-clone CI
run of commit b152d73.

### Ladders and bank

| item | value | run or reason |
|---|---|---|
| ladder segment | rppd 20 um by 1 um, about 16.5 ohm | the tap motion, finding R2 |
| ladder current | 0.37 mA each from REFH (0.35 V) to REFL (0.15 V) | sine bench at tt |
| REFL switches | 120u/0.13u NMOS, 6.6 ohm at tt | ladder gain error -2.6 % at tt, -2.9 % at ss_cold (trip bench) |
| tap motion at mid-scale | 44.6 mV p-p at 96.875 MHz, 66.4 mV at 196.875 MHz | make nyquist at tt |
| input and clock buses | fed at slice 16; 1 ohm and 1.5 ohm a slice | clock skew 7.4 to 7.8 ps, input 7.0 to 7.8 ps (model bench, bank run) |

### Preamplifier

Two cross-connected PMOS pairs (20u/0.5u, four fingers) at an input common
mode of 0.25 V drive NMOS diode loads (1.8u/0.5u) with bleeds (30u/2u
against a 4u/2u reference fed through a replica of the pairs). The tails
(80u/0.5u) copy the slice's bias diode (20u/0.5u) four to one. An equaliser
(4u/0.13u) shorts the outputs from about 0.35 ns after the clock rises (0.8
ns at ss_cold) until it falls, and two followers from VDD (2u/0.5u) stop a
starved output about a threshold below its partner.

| corner | ISLICE (bias bench) | tail current | gain at comparators 1, 16, 31 (preamp bench) | lowest load node on the 196.875 MHz sine (model bench, bank run) |
|---|---|---|---|---|
| tt | 41.2 uA | about 165 uA | 3.21 | 0.125 V, 0.31 of its rest level |
| ss_cold | 24.3 uA | about 97 uA | 3.54 | 0.076 V, 0.20 |
| ff_hot | 63.3 uA | about 253 uA | 2.76 | 0.188 V, 0.47 |

The -3 dB bandwidth on the drawn slice is 0.28, 0.21 and 0.35 GHz at tt,
ss_cold and ff_hot (AC at comparator 16's trip point, three extracted
slices, before the followers were added). It sets the amplitude at
196.875 MHz, the overdrive row and the codes of the sine's extremes (rows
that need preamplifier bandwidth, below).

### Latch

NMOS mirrors (3.6u/0.5u, twice the loads) copy the preamplifier's load
currents through cascodes (1u/0.13u on PDB) into a cross-coupled pair of
NMOS and PMOS devices (4u/0.3u) on a clocked tail (4u/0.13u). Reset gates
(6u NMOS on CLKB and 9u PMOS on CLK, at 0.2 um) short the outputs while
CLK is low. At the end of reset the outputs stand at most 90, 81 and 78 mV
apart at tt, ss_cold and ff_hot under full overdrive (model bench, bank run).

### Post-amplifier and hold latch

A self-biased amplifier (inputs 1.5u and 0.75u at 0.5 um, tails 6u and 3u)
is reset to its own trip point while CLK is low, and drives a clocked
inverter (three high, 2u a device) that is enabled by the clock delayed by
one gate (HE, HEB, about 0.26 ns at ss_cold). The hold latch keeps each
decision through the reset phase, and a NOR with PD drives T. From the bank
clock edge to the hold node at mid-rail the chain takes at most 0.481,
0.849 and 0.322 ns at tt, ss_cold and ff_hot (row evaluation_chain). The
amplifier's bias window at ss_cold, 1.08 V, is 0.247 V (operating point of
the first cut, same devices at L = 0.5 um).

### Bias generator and clock buffer

The beta-multiplier gives 41.2, 24.3 and 63.3 uA a slice at tt, ss_cold and
ff_hot, starts on a 10 us supply ramp (start ratio 1) and settles in 2.28,
2.62 and 2.01 ns after a kick (bias bench, schematic). The clock buffer
holds the bank clock low in power-down and drives both clock lines from
the bank's middle.

### Converter

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| SNDR at 96.875 MHz | 30.92 dB | 30.31 dB | 30.90 dB | sine bench (tt), make nyquist |
| SNDR at 196.875 MHz | 29.78 dB | 26.90 dB | 29.61 dB | make nyquist |
| analog power | 21.66 mW | | | sine bench |
| wake | 22.5 ns | 32.5 ns | 12.5 ns | wake bench |
| start-up after the supply ramp | 0 ns | 27.5 ns | 0 ns | start-up bench |
| power-down current | | | 6.62 uA | powerdown bench |
| DNL from trip points | 0.030 LSB | 0.038 LSB | 0.030 LSB | trip bench |
| offset sigma, four samples | 2.63 to 3.44 mV | | | mismatch bench |

Of the 21.66 mW at tt the bank takes 18.96 mW (an estimated 14.6 mW of it
in the preamplifiers and their bias), the clock buffer 2.29 mW, the bias generator
0.26 mW and the references 0.15 mW (datasheet, power).

### Encoder

The encoder captures T on the rising edge that starts the next evaluation,
suppresses single bubbles in its one-of-N gates and registers the code one
clock later. Its self-checking testbench and reset test pass (logic bench),
and the stock OpenROAD flow routes it with 0.468 ns of setup slack and
0.117 ns of hold slack at the slow and fast corners with a 5 % derate
(flow bench). T changes 0.61 to 1.96 ns after the CLK pin's rising edge
over the three corners (encoder flow, below).

### Model

The timed real-number model (model/) takes each comparator's offset, clock
arrival, input delay, tap motion and decision delay, and the preamplifier's
time constant, clamp and equaliser residual, from two block runs of the
extracted slice at the same corner (model bench, clean-clone CI run at
06:02, commit a9659e2). It gives 28.83, 28.58 and 28.89 dB at 196.875 MHz and 30.81, 30.04
and 30.75 dB at 96.875 MHz at tt, ss_cold and ff_hot, within 0.11 dB of the
transistors at 96.875 MHz and tt, and within 1.5 dB of five of the six
transistor sine runs. At ss_cold and 196.875 MHz it is 1.68 dB above them
(real-number model, below).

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
  quarter of the gate, and cost 5.5 mV of threshold sigma and an output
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

- **Revised comparator: ramp at ss_cold on the extracted slice.** 10 code
  errors and 10 missing codes on the first version's layout, with the codes
  up to 2 LSB low at the bottom of the ramp; none on its schematic. The EQ
  line ran beside pop (6.03 fF against 0.75 fF to pon), and the equaliser's
  turn-off kicked pop alone at the start of every tracking phase, an offset
  of about 5 mV that the lag of the ramp and the ladder motion at the bottom
  of the ramp took past 1 LSB. The EQ trunk now runs between pop and pon
  (equaliser wiring, under the comparator revision).
- **Revised comparator: power-down current.** 20.26 uA at ff_hot on the
  first version's extracted slice (21.2 uA on its schematic), against
  15.7 uA. Nodes that power-down left floating (between each tail and its
  switch, the common sources and their wells, the latch outputs) discharged
  for longer than the bench's windows. The switches were removed and the
  nodes are held, and the bench reads 4.59 uA.
- **Input pairs at 40u: ramp at ss_cold on the extracted slice.** 2 code
  errors, with comparators 1 and 2 switching about 1.5 LSB late and the top
  comparators about 1 LSB early; none on the schematic and no comparator
  offset to explain it. Ladder kickback that depends on the comparators'
  state is the suspect, but 2 pF on every tap (scratch) made it 6 errors.
  Not mended; the pairs went back to 20u (attempts on the offset).
- **Revised comparator: wrong decisions at ss_cold at 196.875 MHz on the
  extracted slice.** Comparator 16 alone decided 15 of 30 samples wrong at
  ss_cold, none on its schematic. The latch outputs had 11.2 fF of wiring
  between them, and the post-amplifier's output stage and hold stages were
  too small for their drawn wires, so a decision of the other sign than the
  reset state reached the hold node as the clock fell. The post-amplifier's
  tails, inverters and hold stage were enlarged and the latch trunks moved
  apart (post-amplifier timing at ss_cold).
- **Revised comparator: overdrive at 196.875 MHz.** The equaliser removed
  the memory, but the end comparators still miss the sine's peaks because
  the preamplifier's bandwidth (0.35 to 0.56 GHz on the schematic, 0.21 to
  0.35 GHz on the drawn slice) costs the peak amplitude.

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

- Once the slice is listed with a layout, the levels above it see only its
  extracted netlist, so a deck that instantiates `ladder_segment` outside a
  slice fails with an unknown subcircuit. The bank, trip, overdrive and
  preamp decks draw their extra segments as rppd devices.
- A `{vdd/2}` value inside a control-block `meas` is not evaluated; the
  Nyquist deck computes the level with `let` first.

## First sign-off run

The figures below come from `signoff run signoff/regflash.toml` on the
first cut's schematic. The kept comparator's run is under the comparator
revision.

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
  (0.48 mS), so their mismatch reaches the input nearly undivided. The
  offset shares below measure both; the latch pair alone accounts for
  about 80 % of the variance.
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

## Offset shares

We ran the mismatch bench with mismatch on one device group at a time to
find where the offset comes from. Every kit device outside the group gets
mm_ok=0 in a scratch copy of the cells, and the bench (the trip deck and its
DNL script) runs unchanged under `signoff sim ... mismatch --corner tt`, so
the seeds are those of the sign-off run (1 to 4, or 1 and 2 where two
samples were run). `make offset-shares` repeats the whole study and prints
both tables below. All figures are from the schematic at tt.

The run with every device mismatched reproduces the sign-off figures
exactly. The bench's two ladder switches keep their mismatch in every run,
which is harmless because they move every tap alike and the offsets are
taken against the measured taps.

The kit draws no random number for a device with mm_ok=0, so the draws of
every later device move along the sequence. A group run is therefore a
fresh sample of that group and not a slice of the sign-off samples. The
variance from four samples of 31 comparators scatters by about 13 %, and
from two samples by about 18 %. The shares are given against both the run
with every device mismatched and the sum over the groups. Rows with two
sigmas are seeds 1 and 2.

| group | devices | offset sigma, seeds 1 to 4 (mV) | rms sigma (mV) | share of all | share of the sum |
|---|---|---|---|---|---|
| latch regeneration pair | latch xpp xpn xnp xnn | 4.25, 4.86, 3.85, 4.71 | 4.44 | 113 % | 80.8 % |
| latch input mirrors and cascodes | latch xmp xmn xcp xcn | 1.29, 1.22 | 1.26 | 9 % | 6.5 % |
| preamplifier bleeds | preamp xbp xbn xsp xsn, reference xsr xmr xdr xsd | 0.99, 1.11 | 1.05 | 6 % | 4.5 % |
| preamplifier input pairs | preamp xp1a xp1b xp2a xp2b | 0.90, 1.10 | 1.01 | 6 % | 4.2 % |
| preamplifier diode loads | preamp xdp xdn, park switches | 1.01, 0.96 | 0.99 | 6 % | 4.0 % |
| post-amplifier | every device | 0.15, 0.11 | 0.13 | 0.1 % | 0.1 % |
| preamplifier tails | preamp xt1 xt2 and their switches | 0.02, 0.02 | 0.02 | 0 | 0 |
| latch reset switches and tail | latch xrn xrp xtail | 0.03, 0.02 | 0.02 | 0 | 0 |
| slice bias diode | comparator xbias xbpark | 0.03, 0.02 | 0.03 | 0 | 0 |
| bias generator slice sinks | bias xsink1..31 xswitch1..31 | 0.02, 0.04 | 0.03 | 0 | 0 |
| ladder resistors | ladder_segment xrp xrn | 0.02, 0.02 | 0.02 | 0 | 0 |
| every device | | 4.56, 3.99, 4.33, 3.76 | 4.17 | 100 % | |

The mean of the sample sigmas is within 0.02 mV of the rms in every row.
Only the latch pair and the run of every device had four samples; the
other groups had two, to keep the study near two CPU hours, and the device
sensitivities below confirm each of them. The deterministic trip bench
reads 0.022 mV, so the last five groups are at that floor. The ladder
resistors can reach the offsets only through the comparators, because the
offsets are taken against the measured taps, but their DNL also stays at
the nominal 0.03 LSB. DNL under the
latch pair alone is 0.81 to 1.12 LSB with one missing code in seed 1, and
under any other group at most 0.37 LSB.

### Sensitivity to single devices

A deterministic run of the trip deck at tt, with one device of one slice
offset by a delvto, length or mobility step, gives each device's trip shift.
It runs in ngspice directly with the header that signoff writes for tt,
because signoff reads the kit's model names inside the copied device as
cells. The nominal trip bench under signoff is the reference. The
unperturbed slices moved by 0.004 to 0.013 mV, and the bisection resolves
0.023 mV, so shifts under about 0.03 mV are at the floor.

The kit sigma of each device is 3.9 mV um (NMOS) or 2.2 mV um (PMOS) over
sqrt(WL) for the threshold, 2 nm for the length and 0.5 % um (NMOS) or
0.33 % um (PMOS) over sqrt(WL) for the mobility factor, which the kit also
draws. The last column is the trip sigma that one device gives.

| device | W/L (um) | step | trip shift | kit sigma | sigma (mV) |
|---|---|---|---|---|---|
| latch xpp (PMOS) | 1/0.13 | delvto +10 and -10 mV | 0.38 mV/mV | 6.10 mV | 2.34 |
| | | length +6 nm | 0.46 mV/nm | 2 nm | 0.93 |
| | | mobility +2 % | -0.46 mV/% | 0.92 % | 0.42 |
| latch xnp (NMOS) | 1/0.13 | delvto +10 and -10 mV | -0.16 mV/mV | 10.8 mV | 1.73 |
| | | length +6 nm | 0.19 mV/nm | 2 nm | 0.38 |
| | | mobility +2 % | 0.10 mV/% | 1.39 % | 0.14 |
| preamp xp1a, xp2b (PMOS) | 30/0.5 | delvto +2 mV | -1.02 mV/mV | 0.57 mV | 0.58 |
| | | length +6 nm | -0.10 mV/nm | 2 nm | 0.20 |
| latch mirror xmp (NMOS) | 3/1 | delvto +5 mV | 0.37 mV/mV | 2.25 mV | 0.83 |
| bleed xbp (NMOS) | 12/2 | delvto +5 mV | -0.89 mV/mV | 0.80 mV | 0.71 |
| | | length +6 nm | -0.05 mV/nm | 2 nm | 0.10 |
| preamp load xdp (NMOS) | 3/1 | delvto +5 mV | -0.31 mV/mV | 2.25 mV | 0.69 |
| post-amplifier xp1 (PMOS) | 2/0.5 | delvto +10 mV | -0.025 mV/mV | 2.20 mV | 0.06 |
| post-amplifier xn1 (NMOS) | 1/0.5 | delvto +10 mV | 0.007 mV/mV | 5.52 mV | 0.04 |

The mirror and load length terms, the cascode xcp, the bleed reference
diode xdr, the tail xt1, the reset switches, the latch tail, the slice bias
diode and a bias sink each gave 0.04 mV or less. The positive and negative
10 mV steps on the latch pair agree within 5 %, so the latch is linear over
its own sigma.

Summed over the devices of each group (both sides, the width term left
out), the sensitivities give the group sigmas below against the mismatch
runs. The agreement checks the runs against the kit's Pelgrom terms.

| group | from sensitivities (mV) | mismatch runs (mV) |
|---|---|---|
| latch regeneration pair | 4.40 | 4.44 |
| latch input mirrors and cascodes | 1.18 | 1.26 |
| preamplifier bleeds | 1.01 | 1.05 |
| preamplifier input pairs | 1.23 | 1.01 |
| preamplifier diode loads | 0.98 | 0.99 |
| post-amplifier (four input devices) | 0.10 | 0.13 |
| every device | 4.92 | 4.17 |

The runs show three things.

- The latch pair is referred to the input with 0.16 (NMOS) and 0.38 (PMOS),
  so its 10.8 mV and 6.1 mV of threshold sigma dominate everything else.
  The PMOS half is the larger, probably because it carries the mirror
  currents in reset and early evaluation, and its 2 nm length term
  (0.93 mV a device) alone exceeds the threshold term of a whole input pair
  (0.82 mV).
- The bleeds reach the input with 0.89, as the notes estimated from their
  gm, and the mirrors and loads with about 1/3, close to one over the
  preamplifier gain.
- The four sign-off samples (rms 4.17 mV) sit low. The sum of the group
  variances is 24.4 mV2 (4.94 mV), and the sensitivities give 4.92 mV. The
  gap is about two standard deviations of a four-sample estimate, so we
  take about 4.9 mV as the expected sigma of the current sizes.

### Sizing to 2.5 mV

Each of the four samples must stay under 2.5 mV, so the expected sigma must
be at most about 2.3 mV (5.3 mV2). Even a latch without mismatch leaves the
preamplifier and mirror terms at 2.2 mV, so the latch pair alone cannot be
the fix. We propose to scale W and L together, which keeps W/L, the
currents and the gm of every device, so the sensitivities above hold to
first order and each group's sigma falls with the square root of the area.

| devices | now | proposed | area | group sigma (mV) |
|---|---|---|---|---|
| latch regeneration pair xpp xpn xnp xnn | 1u/0.13u | 4u/0.52u | 16x | 4.40 to 1.10 |
| latch input mirrors xmp xmn | 3u/1u | 4.2u/1.4u | 2x | 1.18 to 0.83 |
| bleeds xbp xbn | 12u/2u ng=2 | 17u/2.8u ng=2 | 2x | 1.01 to 0.71 |
| input pairs, diode loads | unchanged | | | 1.23 and 0.98 |
| total | | | | 4.92 to 2.21 |

Scaling the diode loads with the mirrors as well (4.2u/1.4u) brings the
total to 2.10 mV. The mirrors keep the loads' W/L, so the 1:1 copy holds
apart from channel-length modulation, which is common to both sides.

The cost of each step:

- **Latch pair.** The gate area grows by 7.8 um2 a comparator. Each latch
  output then carries two gates of 2.08 um2, up to about 68 fF at the
  kit's oxide capacitance (15.4 fF/um2 NMOS, 17.5 fF/um2 PMOS) against about
  4 fF now, beside the post-amplifier's 1.5 um2 of input gate and the 4u
  reset switches. With gm unchanged we estimate that the regeneration time
  constant grows two to three times, which must be checked against the 0.6 ns
  decision budget and the 1.25 ns evaluation phase. The latch tail, at
  twice the pair width, would go to 8u and add 6 um of gate a slice to the
  CLK load, where the clock buffer already misses its edge target at
  ss_cold.
- **Mirrors.** Each preamplifier output gains 2.9 um2 of gate (about 45 fF),
  which lowers its pole and slows the overdrive recovery that is already
  open.
- **Bleeds.** The gate area grows by 48 um2 a comparator, on the static
  bleed gate line that the 2u/2u reference diode charges at wake-up, so
  the slice's wake time needs a recheck. The drains add a few fF to the
  preamplifier outputs.
- **Power.** No current changes.

Raising the preamplifier gain would divide the latch, mirror and load terms
without slowing the latch, but not the bleed term, and the gain is tied to
the bleed share at every corner. It was not run. None of the proposed
sizes has been simulated yet; the sensitivity deck and the mismatch bench
check them first.

### Cost of the study

Thirty runs of the 31-slice trip deck: 28 mismatch samples (four for the
latch pair and for every device, two for each of the other ten groups) and
the nominal and perturbed sensitivity runs. They took about 127 CPU minutes
(about 255 CPU seconds a run, read from the process table) with three runs
at a time beside the other work on the machine.

## Comparator revision

The first cut's comparator kept the memory of a full overdrive, its gain
spread 1.8 to 4.1 over the corners, its preamplifier had 0.27 to 0.33 GHz of
bandwidth, and its latch was too slow at ss_cold. We revised the
preamplifier, the latch and the post-amplifier's input devices together,
drew the revised slice and ran every bench on its extracted netlist. Its
first version improved most figures but broke two rows that the first cut
meets, the ramp at ss_cold on the extracted slice and the power-down
current. Both were mended (power-down and equaliser wiring, below), and the
revised comparator is the one in the project. The figures in this section
come from single-comparator scratch decks
(comparator 16 or 30 with ideal tap sources, the bias generator, the clock
buffer, 50 ohm sources and a 5 fF load), run on the schematic and not kept
in the project, unless a bench of the project is named.

### What was found on the first cut

- **Memory.** After a -50 mV decision a +2 mV input decided wrong at tt,
  ss_cold and ff_hot; so did -2 mV after +50 mV. The starved load node sat
  at 0.03 V and recovered over more than one reset phase.
- **Gain spread.** The tails copied ISLICE 1.80, 1.72 and 1.85 times (tt,
  ss_cold, ff_hot), because their drains sit at 0.40, 0.27 and 0.54 V
  against 0.51 V on the slice diode, and the 12u/2u bleeds copied their 2u/2u
  reference 6.47, 7.08 and 6.10 times (fingers of 6 um against one of 2 um).
  The diode current is the difference, 13.6, 3.5 and 28 uA.
- **Bandwidth.** The diode and latch-mirror gates at L = 1 um dominate the
  load node: 0.33 GHz at tt and 0.27 GHz at ss_cold (AC of the slice with the
  clock held low).
- **Latch at ss_cold.** At 1.08 V and -40 C the 0.13 um NMOS threshold is
  0.57 V against a mid-rail reset level of 0.48 V, so a 50 mV decision took
  0.9 to 1.0 ns from the bank clock to the output.
- **Post-amplifier kick.** The self-biased amplifier's output side swings and
  couples back through Cgd into one latch node only; with the preamplifier
  equalised this tipped 2 mV decisions at tt until its devices were halved.

### The revised comparator

- An NMOS equaliser (4u/0.13u) across the preamplifier outputs, driven by
  NOR(CLKB, CLKB delayed by two inverters), closes 0.3 to 0.4 ns after the
  bank clock rises and opens as it falls. The latch has taken its decision by
  then (0.19 to 0.25 ns for 50 mV), and the preamplifier tracks for the whole
  reset phase from a reset state.
- Tails copy the slice diode 4:1 (160 uA a pair at tt). The bleed reference
  takes two tail fingers through a replica of the input pairs (gates on REFP
  and REFN), so it sees the tails' drain voltage; its NMOS diode and the
  bleeds share 1u/2u fingers, 4 against 30 each. Neither the tails, the
  reference's copy nor the slice diode has a series switch (power-down,
  below).
- Loads 1.8u/0.5u, latch mirrors 3.6u/0.5u (twice the load), input pairs
  20u/0.5u.
- Latch pairs 4u/0.3u, tail 4u, reset gates 4u (NMOS) and 6u (PMOS) at
  0.2 um.
- Self-biased amplifier input devices at half width (its tails, inverters
  and hold stages were enlarged later: post-amplifier timing at ss_cold).
- In power-down the common sources and their wells are pulled to ground,
  the latch cascodes are off and the latch outputs are held at VDD.

| figure | first cut | revised |
|---|---|---|
| preamplifier gain at the trip points, tt (preamp bench) | 2.6 to 2.7 | 3.25 to 3.29 |
| same, ss_cold | 4.1 | 3.63 to 4.01 |
| same, ff_hot | 1.8 to 2.3 | 2.78 to 2.88 |
| lowest pair saturation margin at ff_hot (operating point, scratch) | -34 mV | +62 mV |
| preamplifier -3 dB bandwidth tt / ss_cold / ff_hot (AC, scratch) | 0.33 / 0.27 / 0.38 GHz | 0.47 / 0.35 / 0.56 GHz |
| +2 mV after -50 mV and -2 mV after +50 mV, tt, ss_cold, ff_hot (scratch) | wrong | right |
| hold node set after the bank clock for 2 mV at ss_cold (scratch) | | 1.00 to 1.07 ns of a 1.22 ns window |

The crossing runs below use the preamp and bias benches of the project.

### First version on its extracted slice

`signoff run signoff/regflash.toml` at 05:36 on the first version's
extracted slice (merged fingers, tail switches, the first layout) and the
present decks, 7,760 CPU s:

| row | first cut (schematic) | revised (extracted) |
|---|---|---|
| sndr, tt | 29.68 dB | 30.81 dB (SFDR 42.4 dB, fitted amplitude 14.6 of 15.1 LSB, codes 0 to 30) |
| offset_sigma, 4 samples | 3.74 to 4.54 mV | 3.06 to 3.72 mV |
| dnl_mismatch | 0.77 to 1.56 LSB | 0.63 to 1.13 LSB |
| missing_codes | 0 to 1 | 0 to 1 |
| dnl (trip) | 0.030 LSB | 0.030 to 0.053 LSB |
| wake, tt / ss_cold / ff_hot | 15 / 17.5 / 12.5 ns | 17.5 / 22.5 / 12.5 ns |
| function_corners, ss_cold | 0 | **10 code errors, 10 missing codes** |
| powerdown_current, ff_hot | 15.7 uA | **20.26 uA** (21.2 uA on the schematic) |
| overdrive_recovery, tt / ss_cold / ff_hot | | 20 / 30 / 15 of 28 to 30 |

Its ramp and power-down figures were traced and mended as below. The
figures of the kept comparator are in its sign-off run further down.

### Power-down

The first version drew 20.26 uA at ff_hot in the powerdown bench on its
extracted slice. A single-slice deck at ff_hot (the slice with its bias
generator and clock buffer, PD asserted in the middle of an evaluation,
current averaged 14 to 29 ns later as in the bench's windows) with a 0 V
source on every terminal of every device showed where it went: 418 nA a
slice, nearly all of it the slow discharge of nodes that power-down left
floating, not steady leakage. 160 ns after PD rose the same slice drew
99 nA.

- The node between each tail and its series switch was pumped to 1.39 V as
  PD rose and fell back over more than 100 ns, and its Cgd current showed
  as 96 nA of tail gate current. Moving the switches below the tails only
  moved the floating node.
- The pairs' common sources, whose wells are tied to them, sat at 0.39 V
  and discharged through the pairs in subthreshold into the parked loads
  (345 and 161 nA through the two parks).
- The latch mirrors leaked 52 nA each through the cascodes, and with the
  cascodes off the latch outputs crept from 1.08 to 1.23 V through the
  PMOS pair.

A PMOS tail 80u/0.5u with its gate on VDD leaks 20 nA at ff_hot with the
whole supply across it, and a tail with a 40u/0.13u switch in series
17 nA, while the switch alone leaks 135 nA (operating point). The switches
were therefore removed from the tails, the reference's copy and the slice
diode, whose copy ratio stays matched. Two 0.5u NMOS pull the common
sources and their wells to ground in power-down, the cascodes take PDB on
their gates, and two 0.3u PMOS hold the latch outputs at VDD. The deck then
gave 96 nA a slice, and the powerdown bench on the schematic 4.50 uA. A
pull-down on the bleed gate node was tried and dropped because it slowed
the wake (review of the power-down change, P1).

### Equaliser wiring and the ramp at ss_cold

The first version's ramp at ss_cold on its extracted slice (10 code errors)
was a systematic offset of the drawn slice. In that ramp comparators 1 to 6
switched 10 ns after their ideal instants and comparators 28 to 31 after 5
to 7.5 ns, against a pipeline lag of about 5 ns. The trip bench showed no
shift (offset mean +1.5 mV extracted, -0.7 mV schematic, ss_cold). A
single-comparator deck with the bank clock running and a 2.5 mV/ns ramp
through the threshold (the converter ramp's slope) put the zero crossing of
the preamplifier output difference, read just before each clock edge, at
+7 to +8 mV at tt and ss_cold on that extracted slice against +2.5 to
+3.5 mV on the schematic, where the rest is the ramp's lag through the
preamplifier. The extracted netlist showed why: the EQ line coupled 6.03 fF
to pop and 0.75 fF to pon, so the equaliser's turn-off kicked pop alone at
the start of every tracking phase. The present layout runs the EQ trunk
between the pop and pon trunks (0.66 and 0.94 fF), and the same deck puts
the zero crossing at +2.5 mV at ss_cold, as on the schematic.

### Sign-off run of the kept comparator

`signoff run signoff/regflash.toml -j 7` at 08:46 on the present layout's
extracted slice (merged fingers) in every bench, 6,953 CPU s of user time
(116 minutes) in 20 minutes of wall time. The first cut's column is its
schematic run at 06:11.

| row | first cut (schematic) | kept comparator (extracted) |
|---|---|---|
| sndr, tt | 29.68 dB | 31.28 dB (SFDR 40.7 dB, fitted amplitude 14.60 of 15.10 LSB, codes 1 to 30) |
| analog_power, tt | 10.61 mW | 20.52 mW |
| offset_sigma, 4 samples | 3.74 to 4.54 mV | 2.27, 2.82, 2.88 and 3.25 mV |
| dnl_mismatch | 0.77 to 1.56 LSB | 0.54 to 0.78 LSB |
| missing_codes | 0 to 1 | 0 |
| dnl (trip), every corner | 0.030 LSB | 0.030 LSB |
| wake, tt / ss_cold / ff_hot | 15 / 17.5 / 12.5 ns | 15 / 22.5 / 12.5 ns |
| startup, tt / ss_cold / ff_hot | 0 / 10 / 0 ns | 0 / 12.5 / 0 ns |
| function_corners (ramp), every corner | 0 | 0 |
| powerdown_current, ff_hot | 15.70 uA | 4.59 uA |
| bias_loop, tt / ss_cold / ff_hot | 2.28 / 2.62 / 2.01 ns | 2.28 / 2.62 / 2.01 ns |
| preamp_gain, tt / ss_cold / ff_hot | 2.63 / 4.06 / 1.89 | 3.21 / 3.54 / 2.76 |
| overdrive_recovery, tt / ss_cold / ff_hot | 30 / 30 / 15 | 23 of 28 / 30 of 30 / 13 of 30 |
| sine_codes, tt | 4 | 2 (codes 0 and 31) |

Every row that the first cut met is met, and DNL under mismatch, missing
codes under mismatch and the preamplifier gain are met now as well. The
offset row misses in one sample of four, and the two rows of the design's
own on the sine's extremes still miss. The analog power doubled with the
4:1 tails and is 1.5 mW under its limit.

### Rows that need preamplifier bandwidth

Two rows of the design's own are held by the preamplifier's bandwidth, not
by its recovery. In the overdrive bench the threshold of comparator 30 is
175 mV and the -0.5 dBFS sine peaks at 188.8 mV, so a sample counts as a
peak once it is beyond 181 mV. A single-pole preamplifier passes the
196.875 MHz sine at 1/sqrt(1 + (f/f3db)^2) of its amplitude, so it decides
such a sample only if f3db is at least about 0.68 GHz (0.96 of the
amplitude), and more because it tracks from an equalised state for only
1.25 ns. The drawn slice gives 0.21, 0.28 and 0.35 GHz at ss_cold, tt and
ff_hot (AC at comparator 16's trip point, three extracted slices), that is
0.73 to 0.87 of the amplitude, and the bench misses 30, 23 and 13 of its
peaks. In the sine bench at 96.875 MHz comparator 31 sits 1.3 mV below the
peak, so code 31 needs the preamplifier to lose less than 0.7 % of the
amplitude, or about 0.8 GHz at tt.

At the gain row's 2.5 that is a gain-bandwidth of at least 1.7 GHz at
ss_cold against the 0.75 GHz of the drawn slice. The pairs' gm would have
to rise 2.3 times at the same output capacitance, which takes 2.3 times
(weak inversion) to 5 times (square law) the tail current. The tails already
draw 11.9 mW of the 20.5 mW at tt, and the analog power limit is 22 mW, so
neither row can be met with this preamplifier within the power limit. The
attempts on them were the first cut's clamp, the revision's equaliser with
4:1 tails and shorter loads, and the 40u pairs of the fourth offset attempt,
which missed 26, 30 and 13 peaks and the same two sine codes. Both rows stay
open with these figures.

The resized post-amplifier (post-amplifier timing at ss_cold, below) leaves
17 of 28, 30 of 30 and 14 of 30 peaks missed and the same two sine codes
(run at 15:37). At tt the bandwidth argument above accounts for the misses.
At ss_cold the whole converter also shows wrong decisions far from any
threshold on fast swings, traced to the post-amplifier's small timing
margin there (below) and not yet mended, so the bandwidth is not shown to be the only limit of the
overdrive row there.

### The whole converter at 196.875 MHz

`make nyquist` runs the whole converter on the 196.875 MHz, -0.5 dBFS
coherent sine (128 samples) on the extracted slice with merged fingers. On
the present layout it was run at 10:02 with the present decks, 827 s of
wall time and 1,598 CPU s for the two runs. The redrawn post-amplifier's layout was run at
15:37 (post-amplifier timing at ss_cold, below). The first version's layout was
run once before, with the first decks' solver settings (6,150 CPU s); that
deck's clock-skew measure failed, and its figures were read from the same
runs' samples through `scripts/sndr.tcl`.

| layout, corner | SNDR | SFDR | fitted amplitude | codes | ideal codes missing | tap motion, comparator 16 / 28 | clock skew, slice 1 to 31 |
|---|---|---|---|---|---|---|---|
| present, tt | 29.59 dB | 38.2 dB | 13.39 of 15.10 LSB | 2 to 29 | 4 | 69 / 34 mV p-p | 43.5 ps |
| present, ss_cold | 4.03 dB | 4.7 dB | 6.53 LSB | 3 to 22 | 12 | 70 / 33 mV p-p | 43.0 ps |
| redrawn post-amplifier, tt | 29.53 dB | 37.3 dB | 13.45 LSB | 2 to 29 | 4 | 69 / 34 mV p-p | 44.1 ps |
| redrawn post-amplifier, ss_cold | 8.51 dB | 15.5 dB | 11.63 LSB | 5 to 31 | 7 | 70 / 33 mV p-p | 42.9 ps |
| first version, tt | 29.23 dB | 37.2 dB | 13.3 LSB | 2 to 29 | 4 | 69 / 34 mV p-p | not measured |
| first version, ss_cold | 6.5 dB | 8.0 dB | 6.9 LSB | 5 to 22 | 14 | 65 / 32 mV p-p | not measured |

The first cut gave 25.7 dB at tt and 18.2 dB at ss_cold on the schematic
(review of the first cut, D5). The revised comparator reaches 28 dB at tt on
its extracted slice and fails at ss_cold, where its preamplifier passes only
0.73 of the sine's amplitude (rows that need preamplifier bandwidth, above)
and the codes collapse to half the span. The tap motion of 69 mV p-p at
mid-scale is 2.8 LSB; at the sine's zero-crossing slope (0.234 V/ns) it is a
delay of about 0.15 ns. The clock reaches slice 31 43 ps after slice 1,
which alone is about 12 ps rms across the bank if the skew grows evenly, so
the 12 ps budget of finding D4 is spent before the tap motion is counted.

### Post-amplifier timing at ss_cold

The whole converter's collapse at ss_cold at 196.875 MHz (4.03 dB above)
was traced with a single-comparator scratch deck: the slice with ideal tap
sources, the bias generator and the clock buffer, on the 196.875 MHz,
-0.5 dBFS sine for 90 ns (30 decisions), each decision compared with the
sign of the input at the bank clock edge less a delay fitted to the
comparator. Comparator 16 at ss_cold gave 15 wrong decisions of 30 on the
present extracted slice and none on its schematic; at tt both gave none.
Waveforms of the same runs showed three slow stages on the drawn slice:

- the latch outputs took up to 1.12 ns from the clock edge to split by half
  the supply (0.56 ns on the schematic). lop and lon had 11.2 fF of wiring
  between them, which regeneration sees twice: their trunks ran 0.6 um
  apart, with their tracks side by side in two channels;
- the self-biased amplifier follows the small difference that the latch
  outputs keep through reset, so it sits at a rail when evaluation starts,
  and after a decision of the other sign it must slew across the supply.
  Its tails, at twice the input devices, slewed its output and the inverter
  wire (about 5 fF) in up to 1 ns;
- the hold node's clocked inverter (1u/0.13u over 0.5u/0.13u) and the
  feedback inverter (0.3u/0.15u) drove 8 and 7.5 fF of drawn wire. A hold
  node caught mid-swing as the clock fell hung near 0.4 V for over a
  nanosecond, and the output read it as either value.

Variants of the extracted netlist (device widths and one capacitor edited
in a scratch copy, comparator 16 at ss_cold):

| variant | wrong decisions of 30 |
|---|---|
| present slice | 15 |
| lop-lon wiring capacitor removed | 14 |
| that, and the feedback inverter 1u/0.5u | 13 |
| that, and the amplifier's tails doubled | 1 |
| that, and the inverter and clocked inverter doubled | 0 |
| the last, with the lop-lon capacitor kept | 0 |

The post-amplifier now has tails at four times its input devices (4u/0.5u
and 2u/0.5u), the inverter and the clocked inverter at twice the minimum,
and the feedback inverter at 1u/0.5u; its input devices and the keeper keep
their sizes. In the layout the lop and lon trunks stand 1.2 um apart with
the PDB trunk between them, and PDB or VDD lies between their tracks in two
channels, which takes their mutual capacitance from 11.2 to 4.0 fF and
their wiring from 26.2 to 21.8 and 21.1 fF. On the redrawn slice the same
deck gives no wrong decision of 30 for comparators 8, 16 and 24 at ss_cold
and for comparator 16 at tt and ff_hot.

`signoff run signoff/regflash.toml -j 6` at 15:37 on the redrawn slice's
extracted netlist, 1,663 s of wall time for the benches, against the run at
08:46:

| row | 08:46 | 15:37 |
|---|---|---|
| sndr, tt | 31.28 dB | 31.45 dB (SFDR 40.9 dB, fitted amplitude 14.61 LSB, codes 1 to 30) |
| analog_power, tt | 20.52 mW | 20.49 mW |
| offset_sigma, 4 samples | 2.27, 2.82, 2.88, 3.25 mV | 3.01, 3.68, 2.19, 2.55 mV |
| dnl_mismatch | 0.54 to 0.78 LSB | 0.53 to 0.90 LSB |
| missing_codes | 0 | 0 |
| dnl (trip), tt / ss_cold / ff_hot | 0.030 LSB | 0.030 / 0.034 / 0.030 LSB |
| wake, tt / ss_cold / ff_hot | 15 / 22.5 / 12.5 ns | 15 / 20 / 12.5 ns |
| startup, tt / ss_cold / ff_hot | 0 / 12.5 / 0 ns | 0 / 12.5 / 0 ns |
| function_corners (ramp), every corner | 0 | 0 |
| powerdown_current, ff_hot | 4.59 uA | 4.76 uA |
| bias_loop, tt / ss_cold / ff_hot | 2.28 / 2.62 / 2.01 ns | 2.28 / 2.62 / 2.01 ns |
| preamp_gain, tt / ss_cold / ff_hot | 3.21 / 3.54 / 2.76 | 3.21 / 3.54 / 2.76 |
| overdrive_recovery, tt / ss_cold / ff_hot | 23 of 28 / 30 / 13 | 17 of 28 / 30 / 14 |
| sine_codes, tt | 2 | 2 |

Every row met before is met. The extracted netlist lists its devices in
another order since the redraw, so each mismatch seed now draws other
values for each device: the four samples are new draws, not the old ones
moved, and their spread (2.19 to 3.68 mV) is that of four draws around the
2.9 mV that the sensitivity table predicts. The offset row still misses in
two of them.

`make nyquist` at 15:37 on the redrawn slice: 29.53 dB at tt (SFDR 37.3 dB,
fitted amplitude 13.45 LSB, codes 2 to 29, tap motion 69.1 mV p-p at
comparator 16, clock skew 44.1 ps) and 8.51 dB at ss_cold (SFDR 15.5 dB,
fitted amplitude 11.63 LSB, codes 5 to 31, 69.6 mV p-p, 42.9 ps), against
29.59 and 4.03 dB before. The fitted amplitude at ss_cold, 0.77 of the
input, is now what the preamplifier's 0.21 GHz allows (0.73), but the
errors are large. A scratch rerun of the ss_cold deck that saved every
comparator output showed why: on the samples that follow a full negative
swing, comparators 8 to 19 read 0 while the input stood 100 to 170 mV above
their thresholds and their preamplifier outputs 400 to 570 mV apart at the
clock edge, and the converter output codes such as 31 or 10 for a sample
near 26. In that run the decisions of comparators 12 and 24 reached their
outputs about 1 ns after the bank clock edge, and comparator 12's
preamplifier outputs swung from 0.06 to 0.64 V, against 0.13 to 0.61 V for
comparator 16 of the redrawn slice alone on ideal taps. Comparators 8 and 16
alone on ideal taps decide every sample right at ss_cold, so the bank adds
something that the single deck lacks.

Two scratch reruns of the same ss_cold deck (17:40, each about 25 minutes)
took one bank effect out at a time; each counted the ones of the
thermometer 2.3 ns after every bank clock edge and fitted the 128 counts
(not the encoder's code, which corrects single bubbles):

| rerun | comparators 8 to 19 after a full negative swing | fitted amplitude of the ones count | SINAD of the ones count | counts |
|---|---|---|---|---|
| as the converter | read 0 | 7.98 LSB | 5.0 dB | 5 to 27 |
| bank CLK and CLKB from ideal sources (50 ps edges, no skew, 0.52 ns after the pin) | read 1 | 10.86 LSB | 15.0 dB | 4 to 28 |
| every ladder tap from an ideal source | read 0 | 7.80 LSB | 4.6 dB | 5 to 27 |

The ladders are not the cause; the bank clock changes the outcome. A third
scratch rerun (18:10, 90 ns) probed the bank clock and comparator 12. The
loaded clock buffer gives the slices 90 to 120 ps edges (20 to 80 %), CLKB
falling 19 to 22 ps after CLK rises, and a high phase of 1.223 ns (1.220 ns
for the slice alone). On the failing sample at 63.2 ns comparator 12's latch
outputs reached the rails 0.45 ns after the clock edge, but the
self-biased amplifier's output, which had rested at the other rail through
reset, crossed mid-rail only 0.8 ns after the edge, so the hold node was in
mid-swing as the clock fell and settled back to the old value. Alone on
ideal taps that output crosses mid-rail 0.37 to 1.01 ns after the edge, so
the post-amplifier's first stage still has little margin at ss_cold, and
the clock's edges decide which way a marginal sample falls. Its slow swing
from the rail of the reset state was mended by a reset of that stage to its
trip point (evaluation chain revision, below). With ideal clocks the rest of the loss at ss_cold is the
preamplifier's bandwidth (0.72 of the amplitude) and errors not yet traced.

### Crossings

Each block's shortest bench was run once on the first version of the
revised comparator at the crossings that the specification's ranges allow,
outside CI, on the schematic. The fast and hot crossing at low supply is `signoff sim ... --at
vdd=1.08 --corner ff_hot`; the passive crossings rerun the sign-off decks of
ss_cold and ff_hot with the resistor, capacitor and HBT libraries swapped.

| crossing | preamp gain, smallest of 1/16/31 | bias start_ratio | bias settle_ns | overdrive missed |
|---|---|---|---|---|
| ss, 1.08 V, -40 C, wcs (ss_cold) | 3.63 | 1 | 2.62 | 30 of 30 |
| ff, 1.08 V, 85 C, bcs | 3.11 | 1 | 1.78 | 13 of 32 |
| ss, 1.08 V, -40 C, bcs | 3.58 | 1 | 2.29 | not run |
| ff, 1.32 V, 85 C, wcs | 2.91 | 1 | 2.24 | not run |

No block stops working at a crossing. The overdrive row misses there as it
does at the three corners, for the same reason, so the crossings add no
corner of their own; the row is open. The first cut's comparator gives a
preamplifier gain of 2.27 at the fast, hot, low-supply
crossing, 3.58 at ss with bcs and 2.13 at ff with wcs (2.63, 4.06 and 1.89 at
tt, ss_cold and ff_hot), from the same runs; its bias generator is the same
block, so the bias columns hold for it.

Without the tail switches the tails see more drain-source voltage, so the
preamp bench was run again at the crossings on the present extracted slice
(09:12): 3.08 at ff, 1.08 V, 85 C, 3.47 at ss with bcs and 2.89 at ff with
wcs, against 3.21, 3.54 and 2.76 at the three corners. The bias bench's
slice load now carries the 4:1 tails, and its figures at the corners are
those of the sign-off run above.

### Attempts on the offset

Offset sigma of comparator 16 from a scratch deck of eight comparators with
the kit's mismatch models at tt, one seed per run, by bisection of each
trip point; the first cut reads 4.5 mV there, close to the sign-off
mismatch runs (3.76 to 4.56 mV).

| attempt | change | samples | offset sigma |
|---|---|---|---|
| 1 | equaliser, 4:1 tails, 1.8u/0.5u loads, 15u/1u bleeds, 4u/0.3u latch | 16 | about 4.8 mV |
| 2 | bleeds 15u/2u, latch mirrors at twice the loads | 16 | about 2.6 mV |
| 3 | bleeds 30u/2u against a 4-finger reference (gain at ff_hot held above 2.5) | 24 | about 3.1 mV |

Attempt 3 is the revised netlist that was drawn and run. A group run of
attempt 1 gave the latch pair 2.8 mV and the bleeds 2.4 mV; the pairs,
mirrors and loads were each near 1 mV. Attempts 2 and 3 differ by less than
their sampling scatter (about 15 %).

The kept comparator has attempt 3's sizes. Its sign-off mismatch run on the
extracted slice gives 2.27 to 3.25 mV over the four samples (above), so the
row misses in one sample. The sensitivity run of `make offset-shares`
(`tools/offset_shares.tcl run sensitivity`, schematic, tt, 09:08) gives the
trip sigma of one device of each kind, and summed over both sides of each
group:

| group | devices (W/L um) | sigma of one device (mV) | group sigma (mV) |
|---|---|---|---|
| latch input mirrors | xmp, xmn (3.6/0.5) | 0.95 | 1.34 |
| input pairs | xp1a to xp2b (20/0.5), threshold and length | 0.66 and 0.34 | 1.49 |
| bleeds | xbp, xbn (30/2), threshold and length | 0.82 and 0.14 | 1.18 |
| latch NMOS pair | xnp, xnn (4/0.3) | 0.75 | 1.05 |
| preamplifier loads | xdp, xdn (1.8/0.5) | 0.72 | 1.02 |
| latch PMOS pair | xpp, xpn (4/0.3), threshold, length and mobility | 0.57, 0.29 and 0.10 | 0.91 |

Their root sum is 2.9 mV, as the runs give. No group holds more than a
quarter of the variance, so a 2.5 mV design needs several of them larger,
and each of the first four puts more capacitance on pop and pon, whose
bandwidth at ss_cold (212 MHz on the extracted slice, AC at comparator 16's
trip point) already sets the ramp and overdrive margins there. Larger
mirrors and loads at the same W/L would hold the gain but double their gate
capacitance on those nodes.

The input pairs are the exception. At twice the width and the same length
their threshold term falls by the square root of two, and the gain rises
with their gm, which divides every group behind them, while the bandwidth
falls by about as much as the gain rises. On the schematic (scratch AC deck
at comparator 16's trip point, and the sign-off mismatch bench at tt with
four samples, both started at 09:15):

| attempt | pairs (W/L um) | gain, tt / ss_cold | -3 dB, tt / ss_cold | offset sigma, 4 samples | DNL under mismatch |
|---|---|---|---|---|---|
| 3 | 20/0.5 | 3.26 / 3.64 | 456 / 343 MHz | 2.29 to 3.19 mV | 0.46 to 1.02 LSB |
| 4 | 40/0.5, replica 5.33/0.5 | 4.16 / 4.63 | 357 / 267 MHz | 1.73 to 2.38 mV | 0.37 to 0.76 LSB |

Doubling the length as well (40u/1u) kept the gain at 3.47 and lost the
same bandwidth, so it was not taken. Attempt 4 was drawn (10 um pair
fingers with contacts over half of each finger, the cell 163.57 um high,
pop and pon 38.4 and 40.6 fF, DRC and LVS clean, gain 4.07, 4.49 and 3.35
on the extracted slice) and run through `signoff run
signoff/regflash.toml` at 09:36 on its extracted slice. It met the offset
row (1.92, 2.52, 2.19 and 2.84 mV over the four samples, DNL under
mismatch 0.47 to 0.88 LSB, no missing code), but its ramp at ss_cold gave
2 code errors and 2 missing codes, so it was not kept: comparators 1 and 2
switched about 1.5 LSB late, and the top comparators about 1 LSB early.
The same ramp on its schematic had none, a single extracted comparator
with the bank clock running decided within 1.4 mV of its threshold, and a
40 ns longer settling before the ramp (scratch) left the same two errors,
so it is neither a start-up effect nor a comparator offset. We take it to
be kickback on the ladders that depends on the state of the comparators
(at the bottom of the ramp every REFN device conducts and every REFP device
is off), which the doubled pair gates doubled. A scratch run with an ideal
2 pF on every tap of both ladders gave 6 code errors instead of 2, so tap
decoupling alone is not the mend, and the cause is not isolated yet. Its sine at tt also lost 2.2 dB
(29.08 dB SNDR, 35.3 dB SFDR, fitted amplitude 13.97 of 15.10 LSB), which
points the same way, and its wake and start-up at ss_cold took 25 and
17.5 ns (22.5 and 12.5 ns for the kept comparator). The power-down current
was 4.93 uA.

Attempt 5 put the 40u pairs of attempt 4 together with the resized
post-amplifier and the separated latch trunks (post-amplifier timing at
ss_cold, above), to learn whether the ramp errors at ss_cold came from the
post-amplifier's timing. `signoff run signoff/regflash.toml` at 16:04 on its
extracted slice met the offset row again (2.33 mV in the worst of the four
samples, DNL under mismatch at most 0.62 LSB, no missing code) but gave the
same 2 code errors on the ss_cold ramp, 28.94 dB of SNDR with 3 sine codes
missing at tt, wake and start-up at ss_cold of 22.5 and 15 ns, and
5.11 uA of power-down current. So the post-amplifier was not the cause of
those errors, and attempt 5 was not kept either.

## Evaluation chain revision

The drawn slice failed on fast inputs at ss_cold: 15.1 dB on the 96.875 MHz
sine and 8.5 dB at 196.875 MHz. We traced it on the whole bank and mended
the evaluation chain: the self-biased amplifier is reset to its own trip
point, the inverter in front of the hold latch is gone, the hold latch is
driven from the clock delayed by one gate, the latch reset gates are wider,
followers on the preamplifier outputs stop a starved load node from
collapsing, and the bank's clock and input buses are fed at slice 16. The
six whole-converter sine runs give 29.6 to 30.9 dB at tt and ff_hot and at
96.875 MHz at ss_cold, and 26.9 dB at 196.875 MHz at ss_cold, where the
preamplifier's bandwidth still costs amplitude.

### What the bank showed

A scratch deck of the bank alone (31 extracted slices, the bias generator
and the clock buffer from their schematics, the 196.875 MHz, -0.5 dBFS sine
through 50 ohm, 5 fF on each output, 60 ns) saved every comparator's load
nodes, latch outputs, amplifier output and hold node. On the landed design
at ss_cold:

- through reset the latch outputs stand up to 140 mV apart in the sign of
  the preamplifier's last output, and the self-biased amplifier, with its
  inputs near 0.5 V, sits at a rail;
- after a decision of the other sign the amplifier crosses mid-rail 0.7 to
  1.1 ns after the clock edge, and the hold node follows too late: 44 of
  654 evaluations with at least 31 mV at the latch ended on the wrong
  side;
- the latch itself splits by half the supply within 0.2 to 0.35 ns, except
  where its reset split opposes the new input.

### Variants

Each variant edited the landed extracted netlist (devices added or resized,
new wiring estimated) and ran the scratch bank deck for 60 ns at ss_cold and
tt, with the buses fed at slice 16. The time is the worst from the bank
clock edge to the hold node at mid-rail over evaluations with at least
31.25 mV of one sign at the latch through the first 0.3 ns; power is the
supply's alone over 15 to 60 ns at tt (the references add about 0.15 mW).

| variant | ss_cold | tt | power at tt | clock skew |
|---|---|---|---|---|
| landed design | 44 wrong | 0.70 ns | 20.51 mW | 13 ps |
| amplifier reset to its trip point | 3 wrong | 0.59 ns | 21.07 mW | 13 ps |
| that, amplifier, inverter NMOS, latch reset gates and tail doubled | 0.76 ns | 0.50 ns | 21.97 mW | 19 ps |
| that, latch tail 4u, reset gates 1.5 times | 0.80 ns | 0.51 ns | 21.65 mW | 14 ps |
| that, with the followers on the load nodes | 0.66 ns | 0.51 ns | 21.83 mW | 14 ps |
| that, mirror drains shorted through reset | 0.78 ns, one late from the input | | | |
| no inverter, amplifier 1.5 times, clocked inverter NMOS 2u, followers | 0.82 ns | 0.49 ns | 21.33 mW | 14 ps |

- A footed first inverter saved nothing (21.85 mW), so the crowbar of the
  inverter was small; the doubled amplifier's own current and the clock
  load were the cost.
- Shorting the latch mirror drains to each other through reset took the
  reset split from 90 to 12 to 19 mV, but the latch then started every
  decision from nothing and decided later, as the cascodes gated by CLK had
  (E2).
- The last row was drawn. On its extracted slice the decision bench gave
  0.98 ns at ss_cold: about one evaluation in 25 drove its hold node the
  wrong way first, because the amplifier's reset level follows the latch's
  common mode (0.39 to 0.64 V at ss_cold) while the clocked inverter's
  threshold is fixed. Enabling the clocked inverter from the equaliser's
  signal gave 1.05 ns, because that signal rises 0.82 ns after the edge at
  ss_cold. Enabling it from the clock delayed by one gate (HE, HEB) gave
  0.71 ns with one excursion left, and was drawn.

### The kept chain

| block | change | reason |
|---|---|---|
| post-amplifier | output shorted to the self-bias node while CLK is low (1u NMOS on CLKB, 2u PMOS on CLK) | every evaluation starts at the trip point, not at a rail |
| post-amplifier | inputs 1.5u and 0.75u at 0.5 um, tails 6u and 3u, tail switches 6u and 3u | crossed mid-rail up to 1.1 ns after the edge at the first cut's sizes |
| post-amplifier | no inverter; the clocked inverter takes the amplifier output, NMOS stack 2u | the inverter crowbarred at the reset level; one stage less |
| post-amplifier | clocked inverter three high, enabled by HE and HEB | no wrong-way drive of the hold node before the amplifier moves |
| comparator | inverter making HEB from eqc0 (0.5u and 0.3u) | complement of the delayed clock |
| latch | reset gates 6u and 9u at 0.2 um | a reset split up to 140 mV outvoted 1 LSB inputs |
| preamplifier | followers xclp and xcln from VDD (2u/0.5u, ng 2), each driven by the other output | the starved load node fell to 0.02 V at ss_cold |
| bank | buses fed at slice 16; clock lines 1.2 um wide, 1.5 ohm a slice | the clock reached slice 31 44 ps after slice 1 |

The amplifier's bias window is unchanged (L = 0.5 um devices). In
power-down the reset switches join the parked output to the self-bias node,
both at ground, and the followers see no gate drive.

### Decision bench

`bench/decision.sp` (written by `tools/gen_decision.tcl`) runs the converter
without its encoder on the 196.875 MHz sine for 70 ns, phased so that the
samples at the sine's peaks, where every comparator swings across the full
scale from one sample to the next, fall in the middle of the record.
`scripts/decision.tcl` reads every comparator's bank clock, taps, load
nodes, latch outputs and hold node and prints:

- decision_ns, the worst time from the clock edge to the hold node's last
  crossing of mid-rail towards the wanted value. It takes every evaluation
  whose latch sees at least 31.25 mV (1 LSB through the gain row's floor of
  2.5) of one sign through the first 0.3 ns, and every evaluation whose
  input lies at least 1 LSB from its threshold at a bank-wide aperture
  fitted in 10 ps steps. A latch that decides against the wanted sign, or a
  hold node still on the wrong side when the clock falls, counts the whole
  period (row decision_time, 0.9 ns);
- hold_excursions, evaluations whose hold node leaves its value and comes
  back;
- load_floor, the lowest load node as a fraction of that comparator's rest
  level (row load_node_floor, at least 0.5), and load_min_v;
- reset_split_mv, the latch output split 20 ps before each edge;
- clock_skew_ps, the spread of the bank clock's arrival (row clock_skew,
  15 ps), and input_skew_ps, the input bus's delay from slice 16 to the
  later end.

### Sign-off benches on the redrawn slice

Each bench below was run once at each corner with `signoff sim
signoff/regflash.toml BENCH --corner C` between 00:10 and 00:55 on the
redrawn slice's extracted netlist (merged fingers), up to 14 simulations at
a time on the 8 cores. The column before gives the run at 15:37 on the
landed slice.

| row or figure | before | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| decision_time (ns) | | 0.498 | 2.502 (6 wrong) | 0.347 |
| evaluation_chain (ns) | | 0.481 | 0.849 | 0.322 |
| hold_excursions | | 1 | 0 | 1 |
| load_floor (row load_node_floor, 0.5) | | 0.313 | 0.198 | 0.465 |
| load_min_v (V) | 0.087 / 0.026 / 0.158 | 0.125 | 0.076 | 0.188 |
| reset_split_mv | | 89.6 | 81.1 | 78.3 |
| clock_skew_ps (row clock_skew, 15) | 44 | 7.8 | 7.4 | 7.8 |
| input_skew_ps | | 7.3 | 7.0 | 7.8 |
| sndr (dB), sine | 31.45 | 30.92 | | |
| analog_power (mW), sine | 20.49 | 21.66 | | |
| sine_codes | 2 | 2 | | |
| dnl, trip (LSB) | 0.030 / 0.034 / 0.030 | 0.030 | 0.038 | 0.030 |
| trip offset mean (mV) | | -0.07 | +4.13 | +0.32 |
| function rows, ramp (code errors, missing codes) | 0 / 0 / 0 | 0, 0 | 0, 0 | 0, 0 |
| wake (ns) | 15 / 20 / 12.5 | 22.5 | 32.5 | 12.5 |
| startup (ns) | 0 / 12.5 / 0 | 0 | 27.5 | 0 |
| bias start_ratio, settle_ns | 1, 2.28 / 2.62 / 2.01 | 1, 2.28 | 1, 2.62 | 1, 2.01 |
| preamp_gain | 3.21 / 3.54 / 2.76 | 3.21 | 3.54 | 2.76 |
| powerdown_current (uA) | 4.76 at ff_hot | | | 6.62 |
| overdrive_recovery, missed peaks | 17 of 28 / 30 / 14 | 19 of 30 | 30 of 30 | 14 of 30 |

The first row's 2.5 ns at ss_cold comes from six evaluations whose input
lay 1.2 to 1.8 LSB past the threshold of comparators 3, 25 and 29 at the
fitted aperture, right after a full-scale sample of the other sign; their
preamplifier output was within 7 mV of zero at the clock edge and each latch
followed its reset split. They are the preamplifier's recovery from full
overdrive, which the overdrive row misses at ss_cold for the same reason,
not the evaluation chain, which takes at most 0.849 ns there.

The trip bench's single evaluation at ss_cold now reads inputs within about
4 mV above a threshold as low, which shows as a common offset of +4.1 mV
(0.33 LSB) at every comparator and leaves DNL unchanged.

### Mismatch at tt, the sixth attempt on the offset

The offset row's sixth attempt is this revision's sizes. The mismatch bench
at tt on the redrawn slice (`signoff sim ... mismatch --corner tt --samples
4`, 00:40) gives:

| sample | offset sigma | DNL | missing codes | largest offset |
|---|---|---|---|---|
| 1 | 3.05 mV | 1.035 LSB | 1 | 9.36 mV |
| 2 | 3.44 mV | 0.98 LSB | 0 | 7.00 mV |
| 3 | 2.90 mV | 0.71 LSB | 0 | 5.07 mV |
| 4 | 2.63 mV | 0.45 LSB | 0 | 6.13 mV |

The redraw changed the order of the devices in the extracted netlist, so
the four samples are new draws. Their rms, 3.02 mV, is that of the landed
slice's four (2.86 mV) and of the share table's 2.9 mV. Sample 1 has one
comparator 9.4 mV low next to one 3.2 mV high, so code 6 is missing and
DNL and missing codes, met on the landed slice's draws, now miss in one
sample. With 2.9 mV per comparator the difference of two neighbours has a
sigma of 4.1 mV, and 12.5 mV is 3.05 of those, so some pair of 31 exceeds
it in about one sample in fifteen and in about one set of four samples in
four; the landed slice's draws passed by that chance. Reaching 2.5 mV,
where a set of four fails about one time in twenty, needs about 2.2 mV2
less variance: the latch mirrors at twice their area and the latch pairs
at twice theirs give about 1.9 mV2, at the cost of about 15 fF on each
load node and a slower latch at ss_cold, where the evaluation chain has
0.05 ns left. That is open.

### The six whole-converter sine runs

`make nyquist` (00:10, the redrawn slice) runs the whole converter with its
encoder on the 96.875 MHz (31 cycles) and 196.875 MHz (63 cycles) sines at
-0.5 dBFS, 128 samples, at tt, ss_cold and ff_hot. Tap motion is the
peak-to-peak of comparator 16's and 28's thresholds at their taps, and
clock skew the delay from the feed at slice 16 to the later end.

| corner, frequency | SNDR | SFDR | fitted amplitude | codes | ideal codes missing | tap motion 16 / 28 | clock skew |
|---|---|---|---|---|---|---|---|
| tt, 96.875 MHz | 30.92 dB | 39.8 dB | 14.73 LSB | 1 to 30 | 2 | 44.6 / 22.7 mV | 7.9 ps |
| tt, 196.875 MHz | 29.78 dB | 36.8 dB | 13.51 LSB | 2 to 29 | 4 | 66.4 / 32.3 mV | 7.8 ps |
| ss_cold, 96.875 MHz | 30.31 dB | 39.6 dB | 14.54 LSB | 1 to 30 | 2 | 45.4 / 21.1 mV | 6.9 ps |
| ss_cold, 196.875 MHz | **26.90 dB** | 31.3 dB | 12.40 LSB | 3 to 28 | 6 | 66.1 / 30.8 mV | 7.0 ps |
| ff_hot, 96.875 MHz | 30.90 dB | 40.5 dB | 14.76 LSB | 1 to 30 | 2 | 41.6 / 23.5 mV | 8.2 ps |
| ff_hot, 196.875 MHz | 29.61 dB | 36.0 dB | 13.70 LSB | 2 to 29 | 4 | 63.0 / 33.1 mV | 8.3 ps |

Against 15.1 dB and 8.5 dB at ss_cold before, the converter now works at
every corner. Five of the six runs reach 28 dB. At ss_cold and 196.875 MHz
the fitted amplitude is 0.82 of the input, which is the preamplifier's
bandwidth there (0.21 GHz on the drawn slice), and the remaining errors
are the end comparators' decisions after a full swing of the other sign
(the overdrive row and the six wrong decisions of the decision bench).
Three versions were run there: the landed slice (8.51 dB), the first
redraw with the amplifier reset and no hold enable (27.57 dB, 12.97 LSB,
run at 23:40), and this one (26.90 dB). The gap is recorded in the open
items.

### Wake

The wake bench gives 22.5, 32.5 and 12.5 ns (15, 20 and 12.5 ns before), so
the stretch of 25 ns is now missed at ss_cold while the 50 ns row holds. At
ss_cold the code reaches 24 at 25 ns, falls to 21 for 10 ns and returns at
40 ns. A scratch rerun of the same deck with the followers taken out of the
extracted netlist gave the same codes, one with the latch reset gates back
at 4u and 6u nearly the same, and one without the amplifier's reset
switches gave code 24 from 27.5 ns (20 ns). The start-up bench shows the
same at ss_cold (27.5 ns against 12.5 ns before). While the preamplifier's bias
settles after release (open item wake_preamp_settling) the comparators
next to code 24 see little drive, and an amplifier that restarts from its
trip point every cycle, instead of staying at the rail of an unchanged
decision, does not reach the hold node in time. Open.

### Overdrive bench

The overdrive bench (comparators 2 and 30 on their ladders, 330 ns) now
loads its clock buffer with 1.09 pF on CLK and 1.19 pF on CLKB and reaches
the two slices through 21 ohm, the share of the other 29 slices and of the
bus. The bank draws 1.40 pC from CLK and 1.52 pC from CLKB at each edge at
tt (scratch run of the bank with the clock buffer's outputs through 0 V
sources, 23:45, on the first redraw, before the hold enable added about
1 fF of clock wiring a slice), 37.6 and 40.9 fF a slice. The bench had 155 fF a line
before, about a fifth of this.

### E3 record at ss_cold

The smallest preamplifier diode current was taken from a scratch deck of
the trip bench's 31 slices on the schematic at ss_cold, with a 0 V source
in series with each diode, every input held at its nominal threshold and
the clock held in reset, one operating point for each seed 1 to 4 of the
kit's mismatch models:

| seed | smallest of 62 diode currents | mean |
|---|---|---|
| none | 3.16 uA | 4.93 uA |
| 1 | 1.39 uA | 5.67 uA |
| 2 | 0.70 uA | 4.15 uA |
| 3 | 1.00 uA | 4.77 uA |
| 4 | 0.73 uA | 4.64 uA |

The four-sample trip run at ss_cold (`signoff sim signoff/regflash.toml
mismatch --corner ss_cold --samples 4`, 00:40) stopped in every sample at
its first operating point with a singular matrix at a ladder resistor's
inner node under KLU ("timestep too small"). The same decks were rerun by
hand without KLU (00:50). Samples 3 and 4 stopped with 2 and 6 comparators
whose trip points lay outside the deck's search window of 24 mV around the
ideal threshold, and their tap readings came out as indices, so the
thresholds below are those of the run without mismatch. Sample 1 gives an
offset sigma of 7.2 mV, a mean of +7.2 mV, a largest offset of 28.6 mV and
a DNL of about 1.06 LSB, against 3.05 mV and 1.035 LSB for the same seed
at tt. So at ss_cold the mismatch of the bleeds and their reference,
referred through the smaller pair current, costs more than twice the
offset of tt, as E3 predicts. No row judges mismatch at ss_cold; the
finding stays open (open item diode_current), and a search window that
follows the corner's ladder error and offset is needed before the trip
bench can give four samples there.

### Crossings

The changed blocks' shortest benches were run at the crossings on the
redrawn slice: `signoff sim ... --corner ff_hot --at vdd=1.08`, and the
ss_cold and ff_hot decks of the decision bench rerun with the resistor,
capacitor and HBT libraries swapped (00:25 to 00:50).

| crossing | decision_time | evaluation chain | load floor | clock skew |
|---|---|---|---|---|
| ss, 1.08 V, -40 C, bcs | 2.502 ns (6 wrong, as at ss_cold) | 0.850 ns | 0.210 | 7.3 ps |
| ff, 1.08 V, 85 C | 0.493 ns | 0.464 ns | 0.421 | 7.8 ps |
| ff, 1.32 V, 85 C, wcs | 0.396 ns | 0.323 ns | 0.435 | 7.9 ps |

The preamp bench gives a smallest gain of 3.47 at ss with bcs passives,
3.07 at ff, 1.08 V, 85 C and 2.88 at ff with wcs passives (3.21, 3.54 and
2.76 at tt, ss_cold and ff_hot), so no block stops working at a crossing.
The wrong decisions at the ss crossing are those of ss_cold.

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

### Wall time of each run in the last CI run

`.ci/run` of commit b152d73 at 01:35 on a clean clone with an empty HOME
ran the sign-off benches on 8 cores, each a single-thread ngspice on the
extracted slice of the evaluation chain revision, so the wall seconds of a
run (its command file written to its log's last write) bound its CPU
seconds from above:

| bench | tt | ss_cold | ff_hot | sum |
|---|---|---|---|---|
| sine | 1065 | | | 1065 |
| start-up | 737 | 751 | 737 | 2225 |
| ramp | 605 | 544 | 578 | 1727 |
| mismatch, four samples | 224, 230, 231, 226 | | | 911 |
| decision (70 ns of the bank) | 208 | 204 | 202 | 614 |
| trip | 223 | 234 | 187 | 644 |
| wake | 166 | 155 | 163 | 484 |
| overdrive | 111 | 97 | 111 | 319 |
| power-down | | | 237 | 237 |
| bias | 47 | 55 | 45 | 147 |
| preamp | 4 | 3 | 3 | 10 |
| flow (encoder, OpenROAD, 4 threads) | 98 | | | 98 |
| logic (encoder, Icarus) | under 1 | | | 0 |

They sum to 8,481 s (141 minutes) of wall time. The whole CI run took
8,083 CPU s of user and system time (134.7 minutes) in 19.9 minutes, with
the encoder build, the tests, the layout, the extraction, both sign-off
runs and the three planted faults, against the 150 CPU minutes of the
budget. The start-up deck is the largest item, at 26 % of the runs. The
run before it, of commit 3e913a8 without the logic and flow benches, took
133.8 CPU minutes, and a clean-clone run of commit 41f6cf7 (documents only
changed) at 02:03 took 8,687 CPU s (144.8 minutes) in 20.8 minutes with
the same benches, so the same work varies by about 8 % between runs and
leaves little of the 150 CPU minutes for the model's block runs. The
start-up and ramp decks, 47 % of the runs, are the first to make cheaper.

### One whole run

`signoff run signoff/regflash.toml -j 7` at 06:11 on the present decks and
the first comparator's schematic, with the three rows of the design's own
(overdrive, preamp and sine codes) and one planted fault that has since been
dropped, took 6,676 CPU s of user time (111 minutes) in 24 minutes of wall
time; the fault's rerun of the ramp at tt took 452 s of it. Without it, and
with `signoff run signoff/slice.toml` (DRC, LVS, extraction and the preamp
bench, about 2 minutes), one CI run costs about 106 CPU minutes against the
150 that a 2-core machine allows. A whole `.ci/run` on a clean clone then
took 105 CPU minutes of user time (15.8 minutes on 8 cores, with the
encoder build, the tests, the layout and both sign-off runs). The first
version of the revised comparator took 7,760 CPU s (129 minutes) on its
extracted slice, and the kept comparator 6,953 CPU s (116 minutes) on the
present layout's, with the planted clock-buffer fault, whose reruns of the
preamp bench take seconds. The last whole `.ci/run` on a clean clone (commit
5c7f708, every bench on the extracted slice) took 5,633 CPU s of user time
(94 minutes) in 16.8 minutes on 8 cores, with the encoder build, the tests,
the layout, the extraction and both sign-off runs, against the 150 CPU
minutes that a 2-core machine allows. With the resized post-amplifier a
clean-clone `.ci/run` of commit 00aa7fc at 18:33 took 7,242 CPU s of user
time (121 minutes) in 19.0 minutes on 8 cores, with nothing else running,
up from 94 CPU minutes. The evaluation chain revision's clean-clone run
took 133.8 CPU minutes, and with the encoder's logic and flow benches
134.7 CPU minutes (commit b152d73), measured bench by bench in the
wall-time table above; the decision bench added about 10 minutes of it. The CPU table
further up is of the first cut's schematic.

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

### Cheaper decks

We made the trip, start-up, ramp and sine decks cheaper for the benches
still to come, and kept a change only where every figure of its bench stayed as it
was. All runs below are on the extracted slice, made on one morning with 5
to 9 other ngspice runs on the 8 cores, so CPU seconds compare only
roughly. They are user time of `signoff sim signoff/regflash.toml BENCH
--corner CORNER` for the trip and mismatch decks, and of `ngspice -b run.sp`
in a copy of the signoff run folder for the variants of the whole-converter
decks.

**Trip deck.** Every search starts from its own operating point. The direct
attempt runs its 100 iterations and fails in every search, at the three
corners and in the four mismatch samples, and dynamic gmin stepping then
starts again from zero. `noopiter` skips that attempt, so the gmin stepping
and its solution are exactly those of the old deck:

| corner | iterations a search, old / new | CPU s, old / new | trips.txt |
|---|---|---|---|
| tt | 1,090 / 989 | 162 / 145 | identical |
| ss_cold | 1,113 / 1,012 | 171 / 178 | identical |
| ff_hot | | 153 / 132 | identical |
| tt, mismatch samples 1 to 4 | | 696 / 642 | identical |

Run side by side at the same load, the old and new decks took 187 and
179 s at tt and 202 and 188 s at ss_cold, so the saving is about 5 %. The
figures are unchanged: dnl_max_lsb 0.03, 0.0375 and 0.03, and
offset_mean_mv -0.0724, 4.1309 and 0.3184 at tt, ss_cold and ff_hot, and
offset sigma 3.0495, 3.4418, 2.8994 and 2.6255 mV in the four samples.

We tried and dropped two larger cuts:

- One transient for all ten searches, which stops 2.4 ns into each clock
  period (`stop when time = ...`), alters the input sources and resumes.
  ngspice applies the altered DC value from the first timepoint after the
  stop (checked on an RC deck). With a 5 ns period it took 135 s at tt
  against 162 s, and 13 trip points moved by one bisection step. With a
  2.5 ns period (97 s) the inputs had 0.7 ns to settle, and trip points
  moved by up to 14 steps (DNL 0.124 LSB). At ss_cold the 5 ns period moved
  them by up to 114 steps (5.3 mV), DNL went from 0.0375 to 0.24 LSB and the
  offset mean from 4.13 to 0.93 mV. There an evaluation near the threshold
  does not resolve by the read time, and the hold latch keeps the previous
  search's decision instead of the output that the operating point
  gives.
- itl2=30 ends each gmin step sooner and took the operating point from 592
  to 235 iterations at tt (661 to 354 at ss_cold). The tt trip points were
  identical, but at ss_cold seven comparators moved by one or two steps and
  DNL went to 0.0338 LSB.

The second of these shows a weakness of the deck itself. The operating
point does not always leave the hold latches low: 8 and 9 outputs were high
in searches 3 and 6 at tt, 14 in search 9 at ss_cold, and all 31 in every
search at ff_hot. At tt and ff_hot the decision resolves in time and this
changes nothing. At ss_cold, where the single evaluation reads inputs up to
about 4 mV above a threshold as low, the seven comparators that moved under
itl2=30 were all among the 14 left high in search 9, and itl2=30 left every
output low. The ss_cold trip points therefore carry about two bisection
steps of this chance.

**Whole-converter decks.** Each variant ran at the three corners, and the
old figures come from signoff runs of the old decks. The ramp deck already
used KLU with gear.

| bench | corner | CPU s, old deck | KLU, gear | KLU, trapezoidal | figures, old and new |
|---|---|---|---|---|---|
| start-up | tt | 767 | 597 | 460 | valid_ns 0 |
| start-up | ss_cold | 874 | 600 | 476 | valid_ns 27.5 |
| start-up | ff_hot | 820 | 668 | 517 | valid_ns 0 |
| ramp | tt | 586 | | 456 | 0 code errors, 0 missing codes |
| ramp | ss_cold | 543 | | 405 | 0 code errors, 0 missing codes |
| ramp | ff_hot | 586 | | 494 | 0 code errors, 0 missing codes |
| sine | tt | 1059 | | 823 | SNDR 30.924 dB, power 21.661 / 21.693 mW |

- KLU alone left valid_ns at 27.5 ns at ss_cold, where it once settled a
  clock later than with the default solver. One code during the settling
  differs (21 against 22).
- Trapezoidal integration saved a further fifth on the start-up deck. It
  moves two or three codes during the supply ramp and the settling, none
  after the code is valid. On the ramp deck every sample's code was the
  same.
- On the sine deck trapezoidal integration gave the same code at every
  sample, so SNDR (30.924 dB), SFDR (39.847 dB) and the two ideal codes
  missing are unchanged, and the analog power rose by 0.15 %.
- This reverses the choice of gear under Changes to the decks, which rested
  on the 40 ns cut's 0.3 % power move and on robustness at the corners. No
  deck stopped on a time step too small, at any corner. The sine deck has
  run with it at tt only.

Together the start-up, ramp and sine decks took 5,235 CPU s of these runs
with the old settings and 3,631 s with the new ones, 31 % less.

Trapezoidal integration on the other decks (04:33, `signoff sim` of a copy
with the method changed, all their corners at once):

- The model bench's bank run took 164 and 154 CPU s at tt and ss_cold
  against about 245 s with gear, with the same decisions: decision time
  0.501 and 2.500 ns against 0.498 and 2.502 ns, the same wrong decisions,
  load floor and clock skew, and the model's 196.875 MHz figure 28.93 and
  28.53 dB against 28.83 and 28.51 dB. It is kept.
- The wake deck gave the same wake times (22.5, 32.5 and 12.5 ns) in about
  the same CPU time (152, 131 and 167 wall s), so it stays on gear.
- The overdrive deck gave 12 missed peaks at ff_hot against 14, and took as
  long, so it stays on gear.
- The power-down deck read 131.6 uA at ff_hot with PD asserted and the
  clock high, against 6.6 uA on gear, so it stays on gear.

### CPU of CI with the model

`.ci/run` of commit af9751c at 04:55 on a clean clone with an empty HOME
(exit 0: regflash SIGNOFF OPEN with its three faults caught, slice SIGNOFF
PASS) took 10,046 CPU s of user and system time (167.4 minutes) in
30.3 minutes of wall time, with all eight cores running sign-off runs.
Its runs took these wall seconds, each a single-thread ngspice or Icarus
run on the extracted slice, so they bound its CPU seconds from above:

| bench | tt | ss_cold | ff_hot | sum |
|---|---|---|---|---|
| start-up | 567 | 573 | 637 | 1777 |
| ramp | 552 | 524 | 591 | 1667 |
| model (trip deck, 70 ns bank run, fit, model) | 396 | 391 | 387 | 1174 |
| sine | 978 | | | 978 |
| model_mismatch, four samples | 229, 234, 238, 220 | | | 921 |
| mismatch, four samples | 205, 198, 195, 206 | | | 804 |
| trip | 193 | 207 | 171 | 571 |
| wake | 188 | 192 | 186 | 566 |
| overdrive | 138 | 128 | 148 | 414 |
| power-down | | | 255 | 255 |
| bias | 64 | 64 | 49 | 177 |
| flow (OpenROAD) | 122 | | | 122 |
| preamp | 5 | 3 | 3 | 11 |
| logic | 6 | | | 6 |
| planted ladder fault: build and model bench at tt | 437 | | | 437 |
| other planted faults | 25 | | | 25 |

The decks that the cheaper-decks section measured at a load of four to
nine ran about a fifth slower here (start-up 567 against 460 s at tt, sine
978 against 823 s, trip 193 against 145 s), so at full load the CPU time
of the same work rises by about 20 %. The model's runs added about
2,100 s and the decision bench that they replace took about 600 s. This
run missed the 150 CPU minutes.

We then cut the model bench's trip deck to six bisection steps and the
mismatch samples' bank run to 22 ns (17 ns fitted after 5 ns), which on the
tt bank run of this CI run gave 29.35 dB at 196.875 MHz against 28.93 dB
from the whole 70 ns, and made `make signoff` run at most four sign-off
runs at a time (`-j 4`, or the core count where it is smaller). A first
try at 20 ns failed every mismatch sample in CI, because the deck's input
bus measure reads the fifth rising zero crossing, at 20.8 ns, and that CI
run was stopped.

`.ci/run` of commit a9659e2 at 06:02 on a clean clone with an empty HOME
(exit 0: regflash SIGNOFF OPEN with its three faults caught, slice SIGNOFF
PASS) took 8,663 CPU s of user and system time (144.4 minutes) in
41.6 minutes of wall time, within the 150 CPU minutes. Its runs, four at a
time, took these wall seconds:

| bench | tt | ss_cold | ff_hot | sum |
|---|---|---|---|---|
| start-up | 549 | 490 | 509 | 1548 |
| ramp | 511 | 430 | 488 | 1429 |
| model (trip deck at six steps, 70 ns bank run, fit, model) | 304 | 301 | 317 | 922 |
| sine | 827 | | | 827 |
| mismatch, four samples | 186, 185, 173, 178 | | | 722 |
| model_mismatch, four samples | 166, 176, 174, 179 | | | 695 |
| trip | 151 | 189 | 180 | 520 |
| wake | 164 | 162 | 177 | 503 |
| overdrive | 148 | 124 | 117 | 389 |
| power-down | | | 222 | 222 |
| bias | 55 | 61 | 52 | 168 |
| flow (OpenROAD) | 103 | | | 103 |
| preamp | 4 | 5 | 4 | 13 |
| logic | 4 | | | 4 |
| planted ladder fault: build and model bench at tt | 328 | | | 328 |
| other planted faults | 36 | | | 36 |

The runs add up to 8,429 s, and the encoder build, the tests, the layout,
its extraction and the slice's sign-off take the rest. The model's block
runs of the three corners took about 800 s (13 CPU minutes), within their
20 minutes. The margin of 5.6 CPU minutes is about the spread of 8 % seen
between two runs of the same work, so the next bench needs a saving first.
The run of commit 34d8a88 at 06:50, which only moves the clock crossings
of the decision and fit scripts into the table library, gave the same
figures in every row and took 7,940 CPU s (132.3 minutes) in 38.2 minutes,
so the same work varied by 8 % between the two runs. Its runs summed to
7,403 wall s: start-up 1534, ramp 1301, model 851, sine 716,
model_mismatch 640, mismatch 585, overdrive 491, wake 413, trip 407,
power-down 200, bias 135, flow 115, preamp 11 and logic 4, with 301 s more
for the planted ladder fault and 13 s for the other two.

## Slice layout

The slice is drawn by `layout/slice.tcl`, a Magic script that places the
kit's sg13_lv MOS and rppd generator cells and wires them in metal 1 to 5.
`make layout` runs it and then adds the EXTBlock layer that Magic leaves off
the resistors, which gives `build/layout/slice.gds`. `make layout-png`
draws `doc/slice_layout.png` from it. The device sizes stand in one table at
the top of the script, and each block (preamplifier, latch, post-amplifier,
slice bias, ladder segment) is one procedure that names its devices, the row
that each stands in and the net of every terminal. The cell is 25.00 um wide
and 152.77 um high (3819.3 um2).

![The slice, from make layout-png: P ladder at the top, pair 1, tails, pair 2, N ladder, bleeds, latch and loads, post-amplifier at the bottom](slice_layout.png)

### Extracted netlist for simulation

Magic extracts each finger as a device of its own and keeps the shorted
dummies, so the netlist of the revised comparator's layout had 230 devices against
its schematic's 70 (and two resistors), and a 31-slice trip run on it had
done 8 of its 10 searches after 15 minutes. The present layout gives 215
fingers, of which 32 are dummies, for the schematic's 70 devices. `make extracted` therefore passes Magic's netlist
(from `signoff extract`) through `tools/merge_fingers.tcl`, which merges
fingers that share model, gate, bulk, length, finger width and the
drain-source pair into one device with the summed width and junction areas
and the finger count as ng, and drops the dummies whose drain, gate and
source share a net. Every wiring capacitor is kept. On the revised
comparator the preamp bench gave the same gains on both netlists to four
digits (3.2057, 3.5361 and 2.7579 at tt, ss_cold and ff_hot), and the trip
deck at tt took 327 CPU s on the merged one. Every bench of
`signoff/regflash.toml` and `make nyquist` simulate this netlist (key
`extracted` of the slice). The bank's bus resistors stay in
`circuits/bank.spice`, because the extraction carries capacitance only.

### Floorplan

Devices stand in rows with their diffusions aligned. A row sends its gates
to the routing channel on one side and its sources and drains to the
channel on the other, each terminal on its own metal 2 drop to its net's
metal 3 track. Metal 4 trunks join a net's tracks in different channels and
meet the metal 5 buses. From the bottom of the cell:

| row | type | contents |
|---|---|---|
| | | substrate tap across the cell |
| R1 | NMOS | post-amplifier NMOS, its reset switch xrsn, the clocked inverter's three-high stack, the HEB inverter's NMOS at the right end |
| R2 | PMOS | post-amplifier PMOS, its reset switch xrsp, the clocked inverter's three-high stack, the HEB inverter's PMOS at the right end |
| R3 | PMOS | latch PMOS pair between dummies, xrp (two fingers), latch pull-ups xpdp and xpdn, equaliser timing PMOS, slice bias diode xbias and xbpark |
| R4 | NMOS | latch NMOS pair between dummies, xtail, xrn (two fingers), cascodes, equaliser timing NMOS, the reference's switch xsd |
| R5 | NMOS | load row (latch mirrors beside the diodes they copy), the two followers xclp and xcln in one four-finger cell beside the equaliser, bleed switches |
| B1 to B11 | NMOS | bleed array, the reference diode xdr in B6 |
| | | substrate tap across the cell, N ladder segment (NLO tap on its upper strip) |
| R6 | PMOS | pair 2 in its own n-well (cs2) |
| R7 | PMOS, NMOS | tail xt2 in a VDD well; xparkp and the common-source pull-down xcsd2 at its right |
| R8 | PMOS, NMOS | tail xt1 and the reference's copy xmr in the same well; xcsd1 and xparkn at its right |
| R9 | PMOS | pair 1 in its own n-well (cs1), replica pair at its right |
| | | P ladder segment (PHI tap on its lower strip) |

Rows R2 and R3 share one VDD well with a tap at its left end, and the tail
well has a tap at each end. The pull-downs beside the tails have a
substrate tap strip of their own, because the nearest one under the N
ladder is more than 20 um away.

Each input pair is one 8-finger generator cell of 5 um by 0.5 um fingers,
whose gates are wired finger by finger in the order A B B A A B B A. The
two devices of a pair therefore share one centroid in the middle of the
row, and every boundary between A and B falls on a shared source. In pair 1,
A is xp1a (INP, drain pon) and B is xp1b (PHI, drain pop). In pair 2, A is
xp2a (INN, drain pop) and B is xp2b (NLO, drain pon). The A device holds
both end drains, so each preamplifier output collects five drain contacts,
three from one pair and two from the other. A one-finger dummy stands at
each end of both rows with its gate, source and drain on the pair's common
source, and each pair's n-well is tied to that source by taps at both ends.

The P ladder segment lies directly above pair 1, and the four xp1b gates
land on its PHI strip. The N segment lies directly below pair 2 and feeds
the xp2b gates from its NLO strip. The far strips (PLO and NHI) are brought
to the left edge at the height of PHI and NLO, which leave at the right
edge, so abutting slices continue both ladders.

The latch's PMOS and NMOS regeneration pairs are each one two-finger cell on
a shared source, with a dummy on each side. The load row holds a dummy, xmp
and xdp as one two-finger cell on a shared VSS source, xdn and xmn likewise,
and another dummy, so each latch mirror stands next to the preamplifier
diode that it copies. The bleeds xbp and xbn share the array's centroid,
each row of three fingers taking the other side from the row below it. The
pop and pon trunks run on either side of the EQ trunk, and in the channels
of the load row and of pair 1 a track of another net keeps them apart.

| port | layer | place |
|---|---|---|
| VSS, CLK, CLKB, PD, PDB, VDD | Metal5, full width | y = 1.6, 7.6, 9.4, 10.9, 12.1, 16.44 um (supplies, CLK and CLKB 1.2 um wide, PD and PDB 0.6 um) |
| INN, INP | Metal5, full width | y = 116.38 and 149.46 um |
| NHI, NLO | Metal3 | left and right edge at y = 115.69 um |
| PLO, PHI | Metal3 | left and right edge at y = 150.7 um |
| OUT | Metal4 | bottom edge at x = 15.76 um |
| ISLICE | Metal4 | top edge at x = 16.40 um |

### Sign-off of the drawn slice

From `signoff run signoff/slice.toml` at 00:07 on the layout of the
evaluation chain revision, extracted with capacitance only:

| check | slice | three slices in a row |
|---|---|---|
| DRC, the kit's KLayout decks (ihp-sg13g2.drc and sg13g2_maximal.drc, one thread) | no violation | no violation |
| LVS, Magic's extraction against the schematic | 78 devices and 14 ports match | 234 devices and 18 ports match |
| extraction | 492.4 fF of wiring capacitance | 1488 fF |
| area | 3819.3 um2 | 11457.8 um2 |

The planted fault `layout_pair_drains_swapped` is caught by LVS (pop and pon
wired differently). The row of three is the abutment check. `make layout`
places three copies of the slice side by side (`layout/row.py`), and
`layout/slice_row3.spice` chains their ladders as the bank does, so DRC sees
every shared edge and LVS every ladder and bus joint.

A configuration of kind analog must hold a spec row; without one, signoff
reports the spec check as an error. The slice holds the preamp bench's gain
row (three drawn slices on the bench's ladders). The same run gives 3.208,
3.541 and 2.759 at tt, ss_cold and ff_hot against 2.5, so the verdict is
SIGNOFF PASS.

With the bank clock running, a single-comparator deck (comparator
revision, equaliser wiring) puts the zero crossing of the extracted slice's
preamplifier output within 1 mV of the schematic's at tt and ss_cold.

Wiring capacitance of the main nets, summed from the extracted netlist of
the same run:

| net | fF | net | fF |
|---|---|---|---|
| pop | 39.1 | pon | 40.9 |
| lop | 22.6 | lon | 22.9 |
| cs1 | 21.1 | cs2 | 20.2 |
| amp | 6.0 | hold | 7.0 |
| eqc0 | 18.2 | heb | 4.5 |
| CLK | 16.4 | CLKB | 22.3 |
| ISLICE | 41.1 | PD | 27.9 |
| PHI | 11.4 | NLO | 22.3 |
| INP | 6.3 | INN | 7.9 |
| VSS | 214.6 | VDD | 82.1 |

Magic gives each rppd body a node of its own (3.8 fF and 3.6 fF),
which signoff ties to ground through 1e15 ohm in the simulated netlist.

### Layout failures

Each entry gives what was seen, its cause and the fix.

- **No cell slice in the GDS.** Saving the cell as `build/layout/slice.mag` renamed it to its path, so the script now writes only the GDS.
- **M1.b at 80 places, then M2.b at 96 and V1.b at 36.** The generator's source and drain vias grow metal 1 to 0.16 um of the gate contact, and its gate vias sit 0.15 um from the via strips of multi-finger devices with L of 0.42 um or more. Its vias are off, and the script puts one via at the end of each contact away from the gate.
- **M1.b on devices narrower than 0.5 um.** The kit's gate contact lies 0.16 um from the drain metal there, so those devices get gate_to_polycont = 0.26 um.
- **M1.b and M2.b notches.** Via pads of 0.3 um on 0.26 um contact metal and on 0.2 um drops left narrow steps, so the pads now match the wires.
- **M2.b and V2.b between two drops of one net.** Drops from opposite rows landed 0.26 to 0.37 um apart. The second via is left out and the drops are joined in metal 2, and the pair rows moved half a pitch off the tails.
- **M1.d to M4.d minimum areas.** Narrow contacts, internal nodes of stacked pairs, and tracks and trunks of one point were too small. Metal is extended over the contact, and tracks and trunks have a minimum length.
- **NW.e at the cell edge.** The well tap at x = 0.38 um had 0.23 um of well around it and moved to 0.45 um.
- **LU.a in the tail row.** Its right end was more than 20 um from a well tap, so the row has a tap at each end.
- **LVS short between the bleed sources bps and bns.** A reordered row made two nets that shared a track overlap, so the script now stops when nets on one track overlap.
- **Offset from the EQ trunk.** It ran beside the pop trunk, with 6.03 fF to pop and 0.75 fF to pon, and gave the drawn slice about 5 mV of offset with the clock running. It now runs between the pop and pon trunks (0.66 and 0.94 fF).
- **lop and lon side by side.** Their trunks ran 0.6 um apart and their
  tracks lay next to each other in two channels, 11.2 fF between them,
  which slowed the latch at ss_cold. PDB now runs between the trunks and PDB
  or VDD between the tracks (4.0 fF); the trunks stand 1.2 um from the VSS
  trunk, so the two nets carry 21.8 and 21.1 fF.
- **LU.a at the common-source pull-downs.** Beside the tails they stood more than 20 um from the substrate tap under the N ladder, so they have a tap strip of their own.

- **Tracks of the post-amplifier overlapping after its resize.** The
  folded tails moved the input pair 1.39 um right while the pnb and amp
  trunks stayed, and the reset switches put amp and pnb on both sides of
  the pair. amp took the removed inverter's track, vps and vns share pnb's,
  and the trunks moved right.
- **Clashes of the folded reset gates with the load row's VSS drops and of
  the equaliser NOR's gates.** The cascode contacts were reversed and the
  latch pull-ups start 0.58 um further right.
- **pop, pon and lop, lon coupling after the redraw.** Tracks that ran side
  by side for 8.5 um raised pop to pon by 1.6 fF and a shortened PDB trunk
  raised lop to lon to 5.4 fF. The eq track lies between pop and pon in C5,
  a second PDB trunk feeds the bleed switches, and the first one runs on
  to C4 (lop to lon 4.9 fF).
- **eqc0 beside PDB and amp.** A trunk at 18.0 um coupled 1.3 fF to PDB and
  one on the amp trunk's line 1.4 fF to amp; it stands at 17.4 um.

### Open items of the layout

- pon has 1.8 fF more wiring than pop, and each carries about 40 fF, which
  holds the preamplifier to 212 MHz at ss_cold against 343 MHz on the
  schematic (AC at comparator 16's trip point, three extracted slices).
  Going lower needs a change to the bleed array or to the trunk layer.
- eqc0 carries 18.2 fF and is still driven by the minimum first inverter
  of the equaliser timing. It delays HE by about 0.26 ns at ss_cold
  (scratch bank deck before the redraw, 11 fF on eqc0).

## Encoder testbenches

The encoder's RTL is run in Icarus Verilog by two testbenches in
tests/cases/. `make logic` compiles and runs both, and the logic bench of
`signoff/regflash.toml` runs the same target once, since the encoder's
function does not depend on the analog corner. Its timing is left to the
flow rows (encoder flow, below).

We took the timing from the RTL:

- A thermometer that changes after rising edge n is captured at edge n+1
  and reaches the code at edge n+2, one clock after the capture edge and
  two after the sample's own edge. Behind the comparators the code follows
  its sample by three clocks, as on the transistor benches, so the
  self-checking testbench reads it at the multiples of the period, three
  rows after the sample. With the latency set to two or to four rows in
  scratch copies it reported 245 mismatches each, and with PD released one
  period early or late it reported 1.
- PD resets the synchroniser, the capture register and the output register
  asynchronously, so the code reads 0 from the assertion on. After a
  release between edges n and n+1, the internal reset ends after edge n+2,
  the capture register first loads at edge n+3 and the first code appears
  at edge n+4. The code is never unknown once PD has been asserted, so the
  reset test counts unknown bits from the first assertion to the end.
- A single bubble next to the transition is suppressed. Ones from t[0] to
  t[j], a zero at t[j+1] and a lone one at t[j+2] give code j+1, so a zero
  below the top one at t[top] gives top-1 and a one above it gives top+1.
  A zero two places below the top one fires two one-of-N lines, and such
  wider bubbles are not tested.

The self-checking testbench runs the encoder inside the real-number model
(model/regflash_model.sv) with the ideal params of
tests/cases/model_ideal.params, which `make logic` passes as `+params=`, so
t comes from the model's 31 comparators. Each code is compared with the
ideal code (LSB 12.5 mV) of the model's input at the clock edge of its
sample.

The ideal model's preamplifier reads its input within the last integration
step before the edge, 100 ps at most. The bench requires every sample to
give one code, at least 0.005 LSB from a threshold, at every 20 ps source
point of that aperture, and stops on a sample that does not. The ideal code
is then exact wherever the model places its sampling instant. Because of
this rule the sines run one cycle a record. At full scale that input moves
at most 0.03 LSB in 100 ps, against 1.2 LSB for the 31-cycle sine of the
transistor benches, and the phases were chosen for the clearance.

Bubbles are forced onto the model's t bus, one comparator output flipped,
from the multiple of the period before the capture edge to the one after it.
The expected code is the ideal code of the input with the encoder's bubble
rule applied.

| record | samples | input |
|---|---|---|
| power-down | 5 | random mid-code levels while PD is held and the synchroniser runs, so the code must read 0 |
| sine | 128 | one cycle at -0.5 dBFS, phase 70 degrees, first code 30 |
| overrange sine | 128 | one cycle at +1 dBFS, phase 43 degrees, clipped |
| rising ramp | 280 | -17.5 to +17.5 LSB in steps of 1/8 LSB, halfway between grid points |
| falling ramp | 280 | the same from +17.5 to -17.5 LSB |
| bubble below the top one | 30 | top one at t[1] to t[30], the bit below it cleared |
| bubble above the top one | 29 | top one at t[0] to t[28], the bit two above it set |

The reset test asserts and releases PD at twelve phases of the clock, from
the rising edge itself to 1 ps before the next one, with each phase used
once for the assertion and once for the release. PD is held for three
cycles and the encoder then runs for eight, while t takes a new level every
cycle with a bubble about one time in four. The code is sampled every 50 ps
and at each change.

| figure | value |
|---|---|
| failures (logic_bench) | 0 of 882 checked rows |
| reset_unknowns (logic_reset) | 0 in 7,257 samples |
| failures with the planted fault (one-of-N without bubble suppression) | 59, every bubble sample and nothing else |

In scratch copies of the RTL, the output register without its asynchronous
reset and the synchroniser without PD each gave 130 unknown bits in the
reset test.

`make logic` takes about 3.6 CPU s, 3.1 s of it in the model's run.

## Encoder flow

`flow/run.tcl` takes rtl/encoder.sv through the stock OpenROAD flow on the
ihp-sg13g2 platform (slang front end, a 150 um die with a 110 um core, fill
cells only, metal fill, seed 1) at the slow and fast Liberty corners, times
the routed netlist again at both with its extracted parasitics and the 5 %
derate of flow/encoder.sdc, and prints the worst slacks, the violations and
the power. The flow bench of `signoff/regflash.toml` runs it once.

The comparator outputs are constrained to the window in which they change
on the transistor converter. Scratch copies of the decision bench's deck
(01:15 to 01:20, extracted slice) saved the CLK pin and T1 to T31, and the
earliest and latest crossing of VDD/2 by any output after each rising CLK
pin edge, clock buffer included, were:

| corner | earliest | latest |
|---|---|---|
| tt | 0.867 ns | 1.573 ns |
| ss_cold | 1.379 ns | 1.955 ns |
| ff_hot | 0.609 ns | 1.124 ns |

The late extremes at tt and ff_hot are short pulses on single outputs (t4,
t5, t29) that change and come back. A slice changes t after one rising
edge and the encoder takes it on the next, so setup is held against the
latest change and hold against the earliest; the input delays are 2.06 ns
(1.955 x 1.05) and 0.57 ns (0.609 x 0.95), because the derate does not
reach an input delay. The script of that measurement was not kept.

`signoff sim signoff/regflash.toml flow` (01:30) gives:

| figure | value |
|---|---|
| setup slack, worst of slow and fast | 0.468 ns (t into the capture register) |
| hold slack, worst of slow and fast | 0.117 ns (the reset synchroniser at the fast corner) |
| routing, antenna and DRC violations | 0 |
| global density rules of the kit's DRC deck | 13, left out of the row |
| power at 400 MHz, typical Liberty, default activity 0.1 | 1146 uW |

The Liberty corners (slow at 1.08 V and 125 C, fast at 1.32 V and -40 C)
are not the transistor corners; the input delays cover all three transistor
corners at both. One parasitic extraction from the platform's rule file
serves both corners. The run takes 84 s of wall time and 148 CPU s.


## Real-number model

The model in model/ is a timed real-number SystemVerilog description of
the converter, run in Icarus Verilog:

- The input network gives each slice input_gain times the source, input_delay
  late, read from a 20 ps history of the source with linear interpolation.
- The ladders give threshold k as (1 + gain_error)(k - 16) LSB plus motion_k
  times the slope of that slice's input, so the tap motion acts as a delay
  that depends on the tap.
- Each comparator has its own offset, clock arrival, tracking window and
  deadline. Its preamplifier is released by the equaliser window seconds
  before its clock edge, from residual times the last edge's state, and
  follows dz/dt = (x - z)/tau on x = input - threshold - offset, clamped
  at +-saturation, in steps of at most 100 ps. So the decision weighs the
  input over the tracking window through the truncated kernel of finding
  E1, not through a single pole. The latch decides sign(z) and takes
  regen_base + regen_tau ln(LSB/|z|). A decision slower than the deadline
  never reaches the hold latch, which keeps the previous one through the
  reset phase.
- The encoder is rtl/encoder.sv itself, on the nominal 400 MHz clock.

scripts/model.tcl compiles the model once and runs four records: 63 cycles
in 128 samples (196.875 MHz) and 31 cycles in 128 samples (96.875 MHz),
both at -0.5 dBFS and 17 degrees as on the transistor benches and both
through scripts/sndr.tcl; 2017 cycles in 4096 samples, whose spectrum comes
from tcllib's math::fourier; and a ramp from -16.5 to +16.5 LSB in steps of
1/32 LSB for end-point DNL and INL. The four records take about 20 CPU s.

### Block runs and the fit

The model bench (scripts/model_bench.tcl, a command bench on the extracted
slice) writes two decks on the corner's header and netlist and runs them:
the trip deck, and the bank without its encoder on the 196.875 MHz sine
for 70 ns (bench/decision.sp, which now also saves every slice's input).
scripts/decision.tcl reads the same bank run for the decision, evaluation
chain, clock skew and load floor rows, so the former decision bench is
gone. scripts/model_params.tcl then fits the model's parameters:

| parameter | taken from |
|---|---|
| gain_error, offset | a line through the 31 trip points, and each point's distance from it |
| input_gain, input_delay | each slice input projected on the source sine after 15 ns |
| motion | each tap difference projected on its slice input's slope |
| clock, window, deadline | each slice's clock crossings of VDD/2: arrival after the source edge, low time and high time |
| tau, saturation, gain | least squares of the model's states against the preamplifier outputs at every clock edge, over a grid of tau and clamp |
| residual | the preamplifier output as the clock falls over the output at the edge before, on swings within 20 % of the largest |
| latch aperture | the delay after the edge at which the fitted states disagree least with the latch's decisions; clock, window, deadline and regen_base are taken from that instant |
| regen_base, regen_tau | a line through the hold node's crossing time against ln(LSB x gain / output) over the decisions that moved the hold |

tests/model_params.test checks every fit on a synthetic bank record with
known parameters.

The clean-clone CI run of commit a9659e2 (06:02, extracted slice, the
model bench's trip deck at six bisection steps and its bank run on
trapezoidal integration) gives:

| fitted | tt | ss_cold | ff_hot |
|---|---|---|---|
| tau | 0.736 ns | 1.479 ns | 0.475 ns |
| preamplifier gain at the edge | 3.37 | 5.82 | 2.26 |
| residual | 0 | 0.09 | 0.01 |
| latch aperture | 5 ps | 0 ps | 0 ps |
| regen_base, regen_tau | 0.447 ns, 22.0 ps | 0.753 ns, 31.8 ps | 0.330 ns, 28.1 ps |
| latch decisions that the fitted preamplifier gets right | 99.3 % | 98.5 % | 99.7 % |
| motion, comparator 16 and 1 | 94 ps, 14 ps | | |
| clock arrival after the source edge, slice 16 and 1 | 361 ps, 369 ps | | |

The tap motion of 94 ps at mid-scale is the 66 mV peak-to-peak of make
nyquist at the 196.875 MHz zero-crossing slope. The fit is not unique: the
time constant trades against the clamp and the gain, so at ss_cold a long
time constant with a small clamp fits best, and the gain at the edge is not
the DC gain of the preamp bench.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_nyquist_db, 196.875 MHz (model_sndr_nyquist) | 28.83 dB | 28.58 dB | 28.89 dB |
| sndr_db, 96.875 MHz (model_sndr_typical at tt) | 30.81 dB | 30.04 dB | 30.75 dB |
| sndr_long_db, sfdr_long_db, 2017 of 4096 (model_sndr_long at tt) | 29.02, 33.61 dB | 28.64, 33.72 dB | 28.64, 33.55 dB |
| dnl_max_lsb, inl_max_lsb | 0.062, 0.046 | 0.035, 0.041 | 0.062, 0.046 |

The first runs of the bench (`signoff sim`, 03:30 to 03:50, ten bisection
steps and gear integration) gave 28.83, 28.51 and 28.85 dB at
196.875 MHz and 30.69, 29.88 and 30.92 dB at 96.875 MHz, and took 466,
467 and 437 CPU s a corner.

Without mismatch every offset is the same 0.24 mV at tt, so the model's
DNL and INL are those of the six-step trip points' 0.75 mV resolution. The model_mismatch bench runs the trip deck with the
sample's mismatch and a short bank run for the rest, and runs the two
128-sample records. In the CI run of commit a9659e2 (22 ns bank run, six
bisection steps) the four samples gave 27.46, 26.81, 27.74 and 28.50 dB at
196.875 MHz. With a 35 ns bank run its first two samples
(`--samples 2`, 03:42) gave 27.02 and 27.35 dB at 196.875 MHz against the
stretch row's 29 dB, as the plan's estimate of 1.8 dB lost to 3 mV of
offset sigma predicts. The bench now runs 25 ns and fits from 7.5 ns on,
to save CPU. On the tt bank run without mismatch, the first 25 ns give
29.16 dB at 196.875 MHz against 28.83 dB from the whole 70 ns.

### Agreement with the transistors

The six whole-converter sine runs of make nyquist (00:10) against the model
at the same corner:

| corner | 96.875 MHz, transistors | model | difference | 196.875 MHz, transistors | model | difference |
|---|---|---|---|---|---|---|
| tt | 30.92 dB | 30.81 dB | -0.11 dB | 29.78 dB | 28.83 dB | -0.95 dB |
| ss_cold | 30.31 dB | 30.04 dB | -0.27 dB | 26.90 dB | 28.58 dB | +1.68 dB |
| ff_hot | 30.90 dB | 30.75 dB | -0.15 dB | 29.61 dB | 28.89 dB | -0.72 dB |

The goal model_agreement_db is 0.11 dB. Five of the six differences are
within 1.5 dB. At ss_cold and 196.875 MHz the model is 1.68 dB above the
transistors, so the model row, which it meets there, is not taken as met
(open items). Both reach codes 2 or 3 to 28 on that record. The transistor
record never gives code 2 and has code 3 thirteen times, where the model of
the first runs had code 2 nine times, so the transistors' comparator 3
misses the bottom peaks that the model's catches. Three additions were
tried for the effect, on the first runs:

- A latch aperture after the clock edge (kept). In the ss_cold bank run
  comparator 3 decided high three times with its preamplifier output a mV
  below zero at the edge and the input rising 35 mV above its threshold,
  so the latch went on weighing the preamplifier after the edge. The fitted
  aperture is 5 ps and the 196.875 MHz figure moved from 28.77 to 28.69 dB.
- The equaliser's residual (kept). In the ss_cold bank run comparator 29's
  output stayed near -0.5 V through the high phase after a full swing and
  was pulled in only in its last 0.2 ns. Over the full swings the equaliser
  leaves 0.10 of the output as the clock falls at ss_cold, 0.01 at ff_hot
  and none at tt (first model bench runs). A residual fitted by least
  squares came out zero at every corner, so the kept one is measured on the
  full swings. Scratch model runs of the fit of
  that time with 0.08 and 0.15 gave 28.97 and 27.69 dB.
- A slew limit on the preamplifier state (dropped). A grid of slew rates
  halved the fit's squared error at tt and ss_cold (100 and 70 mV/ns,
  input-referred) but moved the ss_cold figure to 29.64 dB, away from the
  transistors, and tt and ff_hot to 28.88 and 28.50 dB.

The transistors' loss at ss_cold is large-signal: a preamplifier load node
that collapses under a full swing and recovers in nanoseconds (finding E1,
the overdrive row, 30 of 30 peaks missed). The model has no state for it.

### Planted circuit fault

tests/faults/ladder_segment_narrow.patch draws the slice's ladder segment
10 um wide instead of 20 um, in the layout script and the schematic alike,
so LVS still matches and each segment has twice its resistance. The fault's
build remakes the extracted slice. On the model bench at tt (scratch copy,
04:07) the tap motion doubles, and the model gives 26.43 dB at
196.875 MHz, 28.94 dB at 96.875 MHz and 26.71 dB on the long record,
against 28.83, 30.69 and 29.01 dB. A slice current halved by a sink diode
of twice the width was tried first and moved the model the other way
(29.70 dB at 196.875 MHz): the preamplifier gets slower but its gain at the
edge rises from 3.4 to 5.2.

The fault is aimed at the project's row on the long record, model_sndr_long
(28 dB at tt), so that its rerun is one model bench at one corner, 328 s
with its build in the CI run of commit a9659e2, where the specification's
row at every corner would cost about 900 CPU s of the 150 CPU minutes of a
CI run. There it gave 26.70 dB on the long record (26.43 dB at
196.875 MHz, 28.92 dB at 96.875 MHz) against 29.02 dB clean.

### Cost

The model bench's trip deck runs six bisection steps (0.75 mV, 0.06 LSB)
instead of the trip bench's ten, and its bank run uses trapezoidal
integration (cheaper decks, above). A bank run of 70 ns on the whole bank
does not replace the overdrive bench: its samples move from near the zero
crossings to within 25 degrees of the peaks, and none lies beyond
comparator 2's or 30's threshold by the row's 0.5 LSB (scratch run, 04:50),
so the overdrive bench stays.


# regflash

regflash is a 5-bit, 400 MS/s flash ADC hard macro in IHP SG13G2 for the
baseband of a burst-mode receiver. It wakes from power-down to valid codes
within 50 ns, so the receiver can sleep between packets. Each of its 31
comparators is a preamplifier that feeds a latch which resets to mid-rail,
followed by a self-biased post-amplifier. The analog blocks are hand-written
SPICE on the kit's sg13_lv MOS and rppd resistors; the encoder is
SystemVerilog and runs inside ngspice through d_cosim with Verilator. The
architecture follows K. Lad and M. S. Bhat, "A 1-V 1-GS/s 6-bit Low-Power
Flash ADC in 90-nm CMOS with 15.75 mW Power Consumption", ICCCI 2013,
section II.

```
 INP, INN (50 ohm a side, 0.4 Vppd, common mode 0.25 V)     REFH, REFL
     |                                                         |
 +---v---------------------------------------------------------v---+
 | bank: 31 slices on two rppd ladders                             |
 |   slice k = ladder segments + comparator k                      |
 |   comparator = preamp -> latch -> post-amplifier -> t[k]        |
 +----^-------------------^-----------------------+----------------+
      | ISLICE1..31       | CLK, CLKB, PD, PDB    | T1..T31, held through reset
  +---+----+      +-------+------+      +---------v--------------------+
  | bias   |<-PD  | clock_buffer |<-CLK | encoder: capture, 1-of-N,    |
  +--------+      +--------------+  PD  | fat tree, output register    |
                                        +------------> CODE[4:0]       |
```

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| INP, INN | in | differential input, 0.4 Vppd full scale, common mode 0.25 V |
| REFH, REFL | in | ladder ends, 0.35 V and 0.15 V |
| CLK | in | 400 MHz sample clock, high evaluates, low resets |
| PD | in | power-down, active high |
| T1..T31 | out | comparator outputs (thermometer), valid from the decision through the next reset phase |
| CODE[4:0] | out | registered binary code from the encoder, two clocks after the sample |

## Results

The figures below come from the clean-clone CI run of commit a9659e2 at
06:02 (regflash SIGNOFF OPEN with its three planted faults caught, slice
SIGNOFF PASS, 144.4 CPU minutes in 41.6 minutes on eight cores) on the
slice of the evaluation chain revision: every bench simulates the drawn
slice's extracted netlist (capacitance only, parallel fingers merged) in
each position, with the bias generator, clock buffer and ladder ends from
their schematics. The slice passes DRC, LVS and extraction in
`signoff/slice.toml`, which ends SIGNOFF PASS. The model rows come from the
timed real-number model in Icarus Verilog, whose parameters the model bench
fits at the same corner from two block runs of the extracted slice (the
trip deck, and the bank without its encoder on the 196.875 MHz sine).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| DNL from trip points (trip) | 0.5 LSB | 0.030 | 0.038 | 0.030 | met |
| offset sigma, 4 mismatch samples (mismatch) | 3 mV | 2.63 to 3.44 | | | missed in two samples, open |
| DNL under mismatch (mismatch) | 1 LSB | 0.45 to 1.035 | | | missed in one sample, open |
| missing codes under mismatch (mismatch) | 0 | 0 to 1 | | | missed in one sample, open |
| SNDR, 96.875 MHz, -0.5 dBFS, 128 samples (sine) | 28 dB min | 30.92 | | | met |
| analog power at 400 MS/s (sine) | 22 mW | 21.69 | | | met |
| wake from PD release (wake) | 50 ns, stretch 25 ns | 22.5 | 32.5 | 12.5 | met, stretch missed at ss_cold |
| power-down current, worst of four held states (powerdown) | 20 uA | | | 6.62 | met |
| ramp code errors over 1 LSB (ramp) | 0 | 0 | 0 | 0 | met |
| missing codes on the ramp (ramp) | 0 | 0 | 0 | 0 | met |
| start-up after a 200 ns supply ramp (startup) | 100 ns | 0 | 27.5 | 0 | met |
| bias start on a 10 us ramp (bias) | 0.99 min | 1 | 1 | 1 | met |
| bias loop settling after a kick (bias) | 10 ns | 2.28 | 2.62 | 2.01 | met |
| decision time from the input, whole bank, 196.875 MHz (model bench's bank run, own row) | 0.9 ns | 0.501 | 2.500 | 0.353 | missed at ss_cold, open |
| evaluation chain alone (model bench's bank run, own row) | 0.9 ns | 0.482 | 0.848 | 0.324 | met |
| bank clock skew (model bench's bank run, own row) | 15 ps | 7.8 | 7.5 | 8.0 | met |
| lowest load node over its rest level (model bench's bank run, own row) | 0.5 min | 0.313 | 0.198 | 0.466 | missed, open |
| overdrive recovery, comparators 2 and 30, 196.875 MHz (overdrive, own row) | 0 missed | 19 | 30 | 14 | missed, open |
| preamplifier gain, comparators 1, 16, 31 (preamp, own row) | 2.5 min | 3.21 | 3.54 | 2.76 | met |
| codes an ideal quantiser reaches and the sine does not (sine, own row) | 0 | 2 | | | missed, open |
| model SNDR at 196.875 MHz, 128 samples (model) | 28 dB min | 28.83 | 28.58 | 28.89 | met by the model; open at ss_cold, where the transistors give 26.90 |
| model SNDR at 96.875 MHz (model, stretch) | 28 dB min | 30.81 | 30.04 | 30.75 | met |
| model agreement with the transistor sine, 96.875 MHz, tt (goal) | 1.5 dB | 0.11 | | | met |
| model SNDR on 2017 cycles in 4096 samples, FFT (model, own row at tt) | 28 dB min | 29.02 | 28.64 | 28.64 | met at tt; the other corners are printed |
| model SNDR near Nyquist with mismatch offsets (model_mismatch, stretch) | 29 dB min | 26.81 to 28.50 | | | missed, open |
| encoder testbench mismatches, driven by the model's comparators, against the ideal code (logic) | 0 | 0 | | | met |
| unknown output bits in the encoder's reset test (logic) | 0 | 0 | | | met |
| encoder setup slack, routed, slow and fast Liberty, 5 % derate (flow) | 0 ns min | 0.468 | | | met |
| encoder hold slack, routed, slow and fast Liberty, 5 % derate (flow) | 0 ns min | 0.117 | | | met |
| encoder routing, antenna and DRC violations (flow) | 0 | 0 | | | met |
| encoder power at 400 MHz, typical Liberty (flow, stretch) | reported | 1146 uW | | | reported |

The flow rows come from `flow/run.tcl`, which takes the encoder through the
stock OpenROAD flow on the ihp-sg13g2 platform (`signoff sim
signoff/regflash.toml flow`, 84 s wall and 148 CPU s). The flow prints its
figures in the tt column although it times the slow and fast Liberty
corners. The comparator outputs are constrained with the window in which
they change on the transistor converter at tt, ss_cold and ff_hot
(flow/encoder.sdc). Encoder power uses OpenSTA's default input activity
(0.1 transitions a cycle). The violation count leaves out the kit deck's
global density rules, which the 150 um block misses on its own (13 rules,
`density_violations`) and which are judged on the chip.

`make nyquist` runs the whole converter on the 96.875 MHz and 196.875 MHz
sines at the three corners (00:10, extracted slice): 30.92, 30.31 and
30.90 dB at 96.875 MHz and 29.78, 26.90 and 29.61 dB at 196.875 MHz. The
model is within 1.5 dB of five of these six runs and 1.68 dB above the
transistors at ss_cold and 196.875 MHz, where the preamplifier's recovery
from a full swing, which the model lacks, limits the converter (design
notes, real-number model). The DNL and missing-code rows under mismatch
miss in one of the four samples: the offset sigma of about 3 mV fails a set
of four about one time in four (design notes). Four faults are planted:

| fault | caught by |
|---|---|
| the clock buffer's CLK and CLKB drivers swapped (circuit) | preamp_gain at every corner |
| the slice's ladder segment drawn at half its width, layout and schematic (circuit, moves the model) | model_sndr_long at tt, 26.71 against 29.01 dB |
| pair 1's drains swapped in the slice layout script | LVS of the slice |
| the encoder's one-of-N gates without bubble suppression (logic) | logic_bench, 59 mismatches |

The design notes give the operating points, the comparator and evaluation
chain revisions, the offset shares, the failures met on the way, the CPU
cost of each testbench, the encoder testbenches and the model; the design
review holds the findings and what covers each.

## Building and testing

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic,
KLayout, OpenROAD, Yosys, OpenROAD-flow-scripts under `FLOW_HOME`, Tcl 8.6
with tcllib, GNU make and GNU time, and the IHP SG13G2 kit under
`PDK_ROOT`. `.ci/run` installs Tcl, tcllib, make and time from Debian's
packages and checks the others. The plots need gnuplot (Debian's
gnuplot-nox).

The main job runs the converter on the coherent 96.875 MHz sine at tt,
prints SNDR, SFDR and the codes, and draws the output spectrum in
`doc/spectrum_96875.png` (about 15 CPU minutes):

```
make sine
```

The test command is

```
make check
```

It builds the encoder library, runs the Tcl tests of the measurement scripts,
the Icarus compile check of the encoder and its testbenches and the d_cosim
walking test (tests/cases/cosim_walk.sp), draws the slice (`make layout`, which writes
`build/layout/slice.gds`), extracts it and merges its fingers (`make
extracted`), and then runs `signoff run` whole on every configuration in
`signoff/`, at most four runs at a time. The last line of
each sign-off run is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the list of open items
in `signoff/pending`, which also holds every part of the specification that is
not built yet. `signoff sim signoff/regflash.toml BENCH --corner tt` runs one
testbench at one corner; `signoff sim signoff/regflash.toml model --corner
tt` runs the model's block runs, its fit and its records. `make logic` runs
the encoder's self-checking testbench around the real-number model and the
reset test in Icarus Verilog and prints their figures.
`make offset-shares` measures each device group's share of the comparator
offset (about two CPU hours, outside `make check`).
`make nyquist` runs the whole converter on the 96.875 MHz and 196.875 MHz
sines at tt, ss_cold and ff_hot on the extracted slice (six 330 ns runs,
outside `make check`).

## Files

| path | content |
|---|---|
| circuits/ | one block a file: ladder_segment, preamp, latch, postamp, comparator, slice, bias, clock_buffer, bank (generated), regflash |
| rtl/ | the encoder and its d_cosim wrapper |
| flow/ | the encoder's OpenROAD flow script and its timing constraints |
| model/ | the timed real-number model: parameters, input network, ladders, comparator and the converter around rtl/encoder.sv, and its sine and ramp testbench |
| bench/ | ngspice testbenches: trip, overdrive, decision (the model bench's bank run) and preamp (generated), ramp, sine, nyquist, wake, startup, powerdown, bias, and the shared converter and encoder includes |
| scripts/ | Tcl measurement scripts: codes, sndr, dnl, wake, overdrive, decision, and the model bench, its parameter fit and its runner |
| tools/ | the plot script, Tcl generators of the bank netlist and the trip, overdrive, decision and preamp testbenches, the finger merge of the extracted slice, the configuration of the six sine runs of `make nyquist`, and the offset share study |
| layout/ | the Magic script that draws the slice, the EXTBlock step, the row of three slices for the abutment check and the picture script |
| tests/ | tcltest tests of the scripts and of the finger merge, and the planted faults |
| tests/cases/ | the project's own test inputs: the d_cosim walking deck, the encoder's self-checking testbench and its reset test, and the model's ideal params |
| signoff/ | the sign-off configurations (converter and drawn slice), the locked limits and the open items |
| doc/ | datasheet, design notes, design review and the plots (`make sine`, `make plots`, `make layout-png`) |

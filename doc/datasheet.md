# regflash datasheet

regflash is a 5-bit, 400 MS/s flash ADC hard macro in IHP SG13G2 for the
baseband of a burst-mode receiver. It wakes from power-down to valid codes
within 50 ns, so the receiver can sleep between packets. A bank of 31
comparators on two rppd ladders quantises a differential input of 0.4 Vppd;
each comparator is a preamplifier, a latch that resets to mid-rail and a
self-biased post-amplifier that holds its decision. A SystemVerilog encoder
turns the thermometer into a registered binary code.

This sheet gives the figures of the evaluation chain revision. Every figure
names its run and its source: "extracted" means the drawn slice's extracted
netlist in all 31 positions with the bias generator, clock buffer and
ladder ends from their schematics; "schematic" means the slice's
schematic. The encoder's logic rows come from its RTL in Icarus Verilog and
its flow rows from the routed netlist of the stock OpenROAD flow
(`signoff sim signoff/regflash.toml logic` at 03:57 and `flow` at 01:30).
"Model" means the timed real-number model in Icarus Verilog, with its
parameters fitted at the same corner from two block runs of the extracted
slice (the trip deck and the bank on the 196.875 MHz sine), in the model
bench of the clean-clone CI run of commit a9659e2 at 06:02.

## Block diagram

```
 INP, INN (50 ohm a side, 0.4 Vppd, common mode 0.25 V)     REFH, REFL
     |  fed at slice 16                                        |
 +---v---------------------------------------------------------v---+
 | bank: 31 slices on two rppd ladders                             |
 |   slice k = ladder segments + comparator k                      |
 |   comparator = preamp -> latch -> post-amplifier -> t[k]        |
 +----^-------------------^-----------------------+----------------+
      | ISLICE1..31       | CLK, CLKB at slice 16 | T1..T31, held through reset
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
| CLK | in | 400 MHz sample clock, 50 % duty, high evaluates, low resets |
| PD | in | power-down, active high |
| T1..T31 | out | comparator outputs (thermometer), valid from the decision through the next reset phase |
| CODE[4:0] | out | registered binary code from the encoder, two clocks after the sample |

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| corners of sign-off | tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives), ff_hot (ff, 1.32 V, 85 C, bcs passives) |
| sample rate | 400 MS/s |
| LSB | 12.5 mV differential |

## Performance

Figures from the clean-clone CI run of commit a9659e2 at 06:02 (regflash
SIGNOFF OPEN, slice SIGNOFF PASS). The transistor figures are those of `signoff sim` between
00:10 and 00:55, except the analog power, which the sine deck now takes on
trapezoidal integration (21.69 mW against 21.66 mW), and the rows of the
model bench's bank run (decision time, evaluation chain, clock skew, load
floor), which moved by at most 6 ps and 0.001. Sources are extracted unless
the row says otherwise.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| DNL from trip points | 0.5 LSB | 0.030 | 0.038 | 0.030 | met |
| offset sigma, 4 mismatch samples | 3 mV | 2.63 to 3.44 | | | missed in two samples |
| DNL under mismatch | 1 LSB | 0.45 to 1.035 | | | missed in one sample |
| missing codes under mismatch | 0 | 0 to 1 | | | missed in one sample |
| SNDR, 96.875 MHz, -0.5 dBFS, 128 samples | 28 dB | 30.92 | | | met |
| analog power at 400 MS/s | 22 mW | 21.69 | | | met |
| wake from PD release, three-quarter scale | 50 ns (stretch 25 ns) | 22.5 | 32.5 | 12.5 | met; stretch missed at ss_cold |
| power-down current, worst of four held states | 20 uA | | | 6.62 | met |
| ramp code errors and missing codes | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| start-up after a 200 ns supply ramp | 100 ns | 0 | 27.5 | 0 | met |
| bias start on a 10 us ramp (schematic) | 0.99 | 1 | 1 | 1 | met |
| bias loop settling after a kick (schematic) | 10 ns | 2.28 | 2.62 | 2.01 | met |
| SNDR at 196.875 MHz, transistors (make nyquist) | 28 dB | 29.78 | 26.90 | 29.61 | missed at ss_cold |
| SNDR at 196.875 MHz, 128 samples (model) | 28 dB | 28.83 | 28.58 | 28.89 | met by the model; not taken as met at ss_cold, where the transistors give 26.90 |
| SNDR at 96.875 MHz on the transistor record's conditions (model, stretch) | 28 dB | 30.81 | 30.04 | 30.75 | met |
| model agreement with the transistor sine at 96.875 MHz, tt | 1.5 dB | 0.11 | | | met |
| SNDR near Nyquist with mismatch offsets, 4 samples (model, stretch) | 29 dB | 26.81 to 28.50 | | | missed |
| encoder testbench mismatches, model-driven, against the ideal code (logic, RTL and model in Icarus, no corner) | 0 | 0 | | | met |
| unknown output bits in the encoder's reset test (logic, RTL in Icarus, no corner) | 0 | 0 | | | met |
| encoder setup slack, routed, slow and fast Liberty, 5 % derate (flow) | 0 ns | 0.468 | | | met |
| encoder hold slack, routed, slow and fast Liberty, 5 % derate (flow) | 0 ns | 0.117 | | | met |
| encoder routing, antenna and DRC violations, density rules left out (flow) | 0 | 0 | | | met |

Rows of the design's own:

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| decision time from the input, whole bank, 196.875 MHz | 0.9 ns | 0.501 | 2.500 | 0.353 | missed at ss_cold |
| evaluation chain alone | 0.9 ns | 0.482 | 0.848 | 0.324 | met |
| bank clock skew | 15 ps | 7.8 | 7.5 | 8.0 | met |
| lowest load node over its rest level | 0.5 | 0.313 | 0.198 | 0.466 | missed |
| overdrive recovery, comparators 2 and 30, missed peaks | 0 | 19 | 30 | 14 | missed |
| preamplifier gain at comparators 1, 16, 31 | 2.5 | 3.21 | 3.54 | 2.76 | met |
| model SNDR on 2017 cycles in 4096 samples, at tt (model) | 28 dB | 29.02 | 28.64 | 28.64 | met at tt; the other corners are printed |
| codes an ideal quantiser reaches and the 96.875 MHz sine does not | 0 | 2 | | | missed |

The whole converter on the coherent sines (`make nyquist`, 00:10,
extracted):

| corner | 96.875 MHz SNDR / SFDR | 196.875 MHz SNDR / SFDR | fitted amplitude at 196.875 MHz |
|---|---|---|---|
| tt | 30.92 / 39.8 dB | 29.78 / 36.8 dB | 13.51 of 15.10 LSB |
| ss_cold | 30.31 / 39.6 dB | 26.90 / 31.3 dB | 12.40 LSB |
| ff_hot | 30.90 / 40.5 dB | 29.61 / 36.0 dB | 13.70 LSB |

The model on the same records and a long one (model bench, CI run of commit a9659e2):

| corner | 96.875 MHz SNDR / SFDR | 196.875 MHz SNDR / SFDR | 2017 of 4096 samples SNDR / SFDR | DNL / INL, slow ramp |
|---|---|---|---|---|
| tt | 30.81 / 39.4 dB | 28.83 / 33.2 dB | 29.02 / 33.6 dB | 0.062 / 0.046 LSB |
| ss_cold | 30.04 / 36.5 dB | 28.58 / 33.6 dB | 28.64 / 33.7 dB | 0.035 / 0.041 LSB |
| ff_hot | 30.75 / 38.0 dB | 28.89 / 34.5 dB | 28.64 / 33.5 dB | 0.062 / 0.046 LSB |

The model's DNL and INL carry the model bench's trip points without
mismatch, at six bisection steps (0.06 LSB); those under mismatch are the
mismatch bench's.

## Plots

![Output spectrum of the converter on the 96.875 MHz sine at tt, extracted slice](spectrum_96875.png)

`make sine` at 01:45: the converter with its encoder on the 96.875 MHz,
-0.5 dBFS coherent sine, 128 samples, at tt on the extracted slice.

![Output spectrum of the model on the 196.875 MHz sine at tt](spectrum_196875_model.png)

The model bench at tt (`signoff sim`, 03:30), drawn by the last two steps
of `make plots`: the 63-cycle record of 128 samples at -0.5 dBFS, 28.83 dB
SNDR and 33.2 dB SFDR, with the model's parameters fitted from the
extracted slice's block runs. The fitted amplitude is 13.77 of 15.10 LSB,
against 13.51 LSB for the transistors at the same corner.

![DNL and INL from the trip points at tt, extracted slice](dnl_inl.png)

`make plots` at 01:27: the trip bench at tt, DNL and INL against the
end-point LSB. The row's 0.030 LSB also counts the ladder's gain error of
-2.6 % against the ideal 12.5 mV.

![Wake from power-down at ss_cold](wake.png)

`make plots` at 01:27: the wake bench at ss_cold, the code against time
with PD falling at 5 ns and the input at three-quarter scale.

![The slice layout](slice_layout.png)

`make layout-png`: the drawn slice, 25.00 um by 152.77 um.

## Power

Analog power at tt (1.2 V, 27 C) on the 96.875 MHz sine: 21.69 mW from the
sine bench on trapezoidal integration, 21.66 mW on gear, which the split
below adds up to. The split by supply comes from a scratch run of the same
stimulus with the bank, the bias generator and the clock buffer on
separate 0 V sources (00:20 to 00:25, extracted slice, averaged over 10 to
90 ns); the split inside the bank is estimated from the slice current of
the bias bench (41.2 uA at tt) and the mirror ratios, not measured.

| block | power |
|---|---|
| bank, 31 slices | 18.96 mW |
| of it: preamplifier tails (2 x 4 x ISLICE), bleed reference (0.5 x ISLICE) and slice bias diode, estimated | 14.55 mW |
| of it: latch, post-amplifier, equaliser and hold timing, the rest | 4.41 mW |
| clock buffer and the bank's clock lines | 2.29 mW |
| bias generator | 0.26 mW |
| references (0.74 mA through both ladders, 0.2 V) | 0.15 mW |
| total | 21.66 mW |

The encoder draws 1146 uW at 400 MHz in the routed netlist at the typical
Liberty corner, with OpenSTA's default input activity of 0.1 transitions a
cycle (flow bench). It is not part of the analog power row.

## Power-down and wake

PD high holds the bank clock low in the clock buffer, opens the bias
generator and the ladders, pulls the preamplifier common sources and loads
to ground, holds the latch outputs at VDD, parks the post-amplifier's
amplifier low and drives every T output low. The supply then draws at most
6.62 uA at ff_hot, 1.32 V and 85 C, with the clock held high or low.

On release the bias generator starts by itself and the codes return
without help from the bench: within 1 LSB of the final code 22.5, 32.5 and
12.5 ns after PD falls at tt, ss_cold and ff_hot. The encoder's reset
synchroniser adds two clocks. At ss_cold the code reaches the final value,
falls by 3 LSB while the preamplifier's bias settles, and returns at
32.5 ns.

## Driving the macro

- **Input.** Drive INP and INN differentially through 50 ohm a side at a
  common mode of 0.25 V and at most 0.4 Vppd. The 31 preamplifiers load
  each side with their pair gates; the bank's input bus is fed at slice 16.
- **References.** REFH at 0.35 V and REFL at 0.15 V from low-impedance
  sources (the benches use 2 ohm). Each ladder draws about 0.37 mA, and the
  ladder taps move with the input's slope (66 mV p-p at mid-scale at
  196.875 MHz), which acts as a per-comparator delay.
- **Clock.** A 400 MHz, 50 % duty clock through 50 ohm with edges of about
  50 ps. High evaluates and low resets. The encoder captures T on the
  rising edge that starts the next evaluation and registers CODE one clock
  later.
- **Power-down.** PD is asynchronous. Keep CLK running through the release
  so that the reset synchroniser can clear.

## What is not met

- Offset sigma (3 mV) misses in two of four mismatch samples, and DNL
  under mismatch (1 LSB) and missing codes miss in one: the offset sigma of
  about 3 mV fails a set of four samples about one time in four.
- At ss_cold near Nyquist (196.875 MHz) the converter gives 26.90 dB
  against 28 dB, limited by the preamplifier's bandwidth there, and six
  decisions right after full-scale swings go wrong, so the design's own
  decision-time row misses at ss_cold.
- The preamplifier load node falls below half its rest level under full
  overdrive at every corner, and the end comparators miss overdrive peaks.
- The wake stretch of 25 ns misses at ss_cold (32.5 ns).
- The model meets its 196.875 MHz row at every corner, but at ss_cold it
  is 1.68 dB above the transistors, so the row is not taken as met there.
  With the offsets of the four mismatch samples it gives 26.81 to 28.50 dB
  against the 29 dB stretch row.
- The routed encoder misses 13 global density rules of the kit's DRC deck
  on its own 150 um die; they are left out of its violation row and are
  judged on the chip.

coherent 96.875 MHz sine at -0.5 dBFS through the whole converter
.include bench/encoder.inc
.include bench/converter.inc
.include circuits/regflash.spice
.include circuits/bank.spice
.model encoder_model d_cosim simulation="$ROOT/build/encoder/encoder.so" delay=200p

* STIMULUS
* 31 cycles in 128 samples at 400 MS/s. The differential peak is 0.2 V less
* 0.5 dB (0.18881 V), split between the two sides. The clock rises 0.2 ns
* after each multiple of 2.5 ns, and the code is sampled at the multiples,
* between its updates; the first 4 samples fill the pipeline and are skipped.
.param amplitude=0.094405
vdd vdd 0 {vdd}
vpd pd 0 0
vclk clk_source 0 pulse(0 {vdd} 0.2n 50p 50p 1.2n 2.5n)
vinp inp_source 0 sin({vcm} {amplitude} 96.875meg 0 0 17)
vinn inn_source 0 sin({vcm} {-amplitude} 96.875meg 0 0 17)

* Trapezoidal integration took about a fifth less CPU than gear, gave the
* same code at every sample and moved the power by 0.15 %.
.options method=trap klu

.control
save v(code0) v(code1) v(code2) v(code3) v(code4) v(vdd) i(vdd) i(vrefh) i(vrefl) v(refh_source) v(refl_source)
set wr_singlescale
set wr_vecnames
* The encoder's bridges make ngspice cut trtol from 7 to 1 for the whole
* circuit, which costs half again as many timepoints. Every code is sampled
* 2 ns away from the edges, so the default is restored.
set xtrtol=7
tran 2.5n 330n 0 40p

* ANALOG POWER
* Supply and both references over the record; the encoder is not included.
let missing = 1e99
let power = missing
let delivered = -(i(vdd)*v(vdd) + i(vrefh)*v(refh_source) + i(vrefl)*v(refl_source))
meas tran power avg delivered from=10n to=330n
if ( power ge missing )
  echo "error: the power measure failed"
else
  let analog_power_mw = power*1e3
  echo "analog_power_mw = $&analog_power_mw"
end

linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(vdd)
let half = v(vdd)/2
let code = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half)
wrdata samples.txt code
.endc
.end

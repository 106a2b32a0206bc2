coherent sine near Nyquist or at 96.875 MHz through the whole converter
.include bench/encoder.inc
.include bench/converter.inc
.include circuits/regflash.spice
.include circuits/bank.spice
.model encoder_model d_cosim simulation="$ROOT/build/encoder/encoder.so" delay=200p

* STIMULUS
* cycles in 128 samples at 400 MS/s: 63 for 196.875 MHz, 31 for 96.875 MHz.
* Otherwise as the sine bench; the first 4 samples fill the pipeline and are
* skipped.
.param cycles=63
.param amplitude=0.094405
vdd vdd 0 {vdd}
vpd pd 0 0
vclk clk_source 0 pulse(0 {vdd} 0.2n 50p 50p 1.2n 2.5n)
vinp inp_source 0 sin({vcm} {amplitude} {cycles*3.125meg} 0 0 17)
vinn inn_source 0 sin({vcm} {-amplitude} {cycles*3.125meg} 0 0 17)

.options method=gear klu

.control
save v(code0) v(code1) v(code2) v(code3) v(code4) v(vdd) v(xadc.xbank.p16) v(xadc.xbank.n16) v(xadc.xbank.p28) v(xadc.xbank.n4) v(xadc.xbank.clk1) v(xadc.xbank.clk16) v(xadc.xbank.clk31)
set wr_singlescale
set wr_vecnames
* trtol back to 7 under the encoder's bridges, as in the 96.875 MHz deck.
set xtrtol=7
tran 2.5n 330n 0 40p

* TAP MOTION AND CLOCK BUS SKEW
* Peak-to-peak of the thresholds of comparators 16 and 28 at their taps,
* and the delay of the bank clock from its feed at slice 16 to the later of
* the two end slices at one edge.
let missing = 1e99
let motion16 = missing
let motion28 = missing
let low = missing
let high = missing
let threshold16 = v(xadc.xbank.p16) - v(xadc.xbank.n16)
let threshold28 = v(xadc.xbank.p28) - v(xadc.xbank.n4)
meas tran motion16 pp threshold16 from=10n to=330n
meas tran motion28 pp threshold28 from=10n to=330n
let logic = v(vdd)[0]/2
meas tran low trig v(xadc.xbank.clk16) val=$&logic rise=20 targ v(xadc.xbank.clk1) val=$&logic rise=20
meas tran high trig v(xadc.xbank.clk16) val=$&logic rise=20 targ v(xadc.xbank.clk31) val=$&logic rise=20
if ( (motion16 ge missing) or (motion28 ge missing) or (low ge missing) or (high ge missing) )
  echo "error: a tap motion or skew measure failed"
else
  let tap_motion_16_mv = motion16*1e3
  let tap_motion_28_mv = motion28*1e3
  let clock_skew_ps = max(abs(low), abs(high))*1e12
  echo "tap_motion_16_mv = $&tap_motion_16_mv"
  echo "tap_motion_28_mv = $&tap_motion_28_mv"
  echo "clock_skew_ps = $&clock_skew_ps"
end

linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(vdd)
let half = v(vdd)/2
let code = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half)
wrdata samples.txt code
.endc
.end

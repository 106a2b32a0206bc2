wake from power-down with a three-quarter-scale input
.include bench/encoder.inc
.include bench/converter.inc
.include circuits/regflash.spice
.include circuits/bank.spice
.model encoder_model d_cosim simulation="$ROOT/build/encoder/encoder.so" delay=200p

* STIMULUS
* PD falls at 5 ns through a 100 ps edge. The input sits at +106.25 mV, the
* middle of code 24. The clock runs throughout and rises 0.2 ns after each
* multiple of 2.5 ns; the code is sampled at the multiples, so a wake time
* reads up to 2.1 ns longer than the register update that ends it. The
* record ends 45 ns after the release, so a wake later than about 40 ns
* fails as never settled instead of being read.
vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 4.95n {vdd} 5.05n 0)
rpd pd_source pd 100
vclk clk_source 0 pulse(0 {vdd} 0.2n 50p 50p 1.2n 2.5n)
vinp inp_source 0 {vcm + 0.053125}
vinn inn_source 0 {vcm - 0.053125}

.options method=gear klu

.control
save v(code0) v(code1) v(code2) v(code3) v(code4) v(vdd)
set wr_singlescale
set wr_vecnames
* The encoder's bridges make ngspice cut trtol from 7 to 1 for the whole
* circuit, which costs half again as many timepoints. Every code is sampled
* 2 ns away from the edges, so the default is restored.
set xtrtol=7
tran 2.5n 50n 0 40p
linearize
let half = v(vdd)/2
let code = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half)
wrdata samples.txt code
.endc
.end

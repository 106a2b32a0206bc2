full-scale ramp through the whole converter and its encoder
.include bench/encoder.inc
.include bench/converter.inc
.include circuits/regflash.spice
.include circuits/bank.spice
.model encoder_model d_cosim simulation="$ROOT/build/encoder/encoder.so" delay=200p

* STIMULUS
* The clock rises 0.2 ns after each multiple of 2.5 ns. The input and the code
* are sampled at the multiples, where the code is 2.1 ns past its last update
* and the comparators are 0.5 ns short of their next decision. The ramp runs
* from 1 LSB below full scale to 1 LSB above it at 0.5 LSB a sample, after 4
* samples of settling.
vdd vdd 0 {vdd}
vpd pd 0 0
vclk clk_source 0 pulse(0 {vdd} 0.2n 50p 50p 1.2n 2.5n)
vinp inp_source 0 pwl(0 {vcm - 0.10625} 10n {vcm - 0.10625} 180n {vcm + 0.10625})
vinn inn_source 0 pwl(0 {vcm + 0.10625} 10n {vcm + 0.10625} 180n {vcm - 0.10625})

* Default tolerances: reltol=1e-4 took 1.6 times the CPU time on this deck.
* Trapezoidal integration took about a fifth less CPU than gear and gave
* the same code at every sample at every corner.
.options method=trap klu

.control
save v(inp) v(inn) v(code0) v(code1) v(code2) v(code3) v(code4) v(vdd)
set wr_singlescale
set wr_vecnames
* The encoder's bridges make ngspice cut trtol from 7 to 1 for the whole
* circuit, which costs half again as many timepoints. Every code is sampled
* 2 ns away from the edges, so the default is restored.
set xtrtol=7
tran 2.5n 190n 0 40p
linearize
let half = v(vdd)/2
let vin = v(inp) - v(inn)
let code = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half)
wrdata samples.txt vin code
.endc
.end

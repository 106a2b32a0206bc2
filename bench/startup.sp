start-up of the whole converter on a 200 ns supply ramp from 0 V
.include bench/encoder.inc
.include bench/converter.inc
.include circuits/regflash.spice
.include circuits/bank.spice
.model encoder_model d_cosim simulation="$ROOT/build/encoder/encoder.so" delay=200p

* STIMULUS
* The supply rises from 0 V to vdd in 200 ns with no initial conditions. The
* clock comes from an inverter on the same supply, so its swing follows the
* ramp; it rises 0.2 ns after each multiple of 2.5 ns, and the code is
* sampled at the multiples. PD is held low and the input sits at the middle of code 24.
* The record ends 60 ns after the ramp, so a start-up later than about 55 ns
* fails as never settled instead of being read.
vdd vdd 0 pwl(0 0 200n {vdd})
vpd pd 0 0
vclkdrive clk_drive 0 pulse({vdd} 0 0.2n 50p 50p 1.2n 2.5n)
xclkp clk_source clk_drive vdd vdd sg13_lv_pmos w=8u l=0.13u
xclkn clk_source clk_drive 0 0 sg13_lv_nmos w=4u l=0.13u
vinp inp_source 0 {vcm + 0.053125}
vinn inn_source 0 {vcm - 0.053125}

* Trapezoidal integration and KLU took about 40 % less CPU than gear with
* the default solver and left valid_ns unchanged at every corner. Both move
* a few codes during the supply ramp, before the code settles.
.options method=trap klu

.control
save v(code0) v(code1) v(code2) v(code3) v(code4)
set wr_singlescale
set wr_vecnames
* The encoder's bridges make ngspice cut trtol from 7 to 1 for the whole
* circuit, which costs half again as many timepoints. Every code is sampled
* 2 ns away from the edges, so the default is restored.
set xtrtol=7
tran 2.5n 260n 0 40p
linearize
* The encoder outputs swing from 0 to vddd, which does not ramp.
let half = 0.5
let code = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half)
wrdata samples.txt code
.endc
.end

power-down current of the whole converter with the clock held low and high
.include bench/encoder.inc
.include bench/converter.inc
.include circuits/regflash.spice
.include circuits/bank.spice
.model encoder_model d_cosim simulation="$ROOT/build/encoder/encoder.so" delay=200p

* STIMULUS
* The run starts from the DC operating point in power-down, which stands for
* a long sleep: the clock is held low to 20 ns, then high to 40 ns. PD is
* released at 42.5 ns and the clock runs from 45 ns. PD is asserted again at
* 80.6 ns, in the middle of an evaluation, and the clock is held high from
* 80 ns to 110 ns and low after it. The input sits at the middle of code 24.
vdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 42.5n {vdd} 42.6n 0 80.6n 0 80.7n {vdd})
rpd pd_source pd 100
vclk clk_source 0 pwl(0 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0 45n 0 
+ 45.05n {vdd} 46.25n {vdd} 46.3n 0 47.5n 0 47.55n {vdd} 48.75n {vdd} 48.8n 0 
+ 50n 0 50.05n {vdd} 51.25n {vdd} 51.3n 0 52.5n 0 52.55n {vdd} 53.75n {vdd} 
+ 53.8n 0 55n 0 55.05n {vdd} 56.25n {vdd} 56.3n 0 57.5n 0 57.55n {vdd} 
+ 58.75n {vdd} 58.8n 0 60n 0 60.05n {vdd} 61.25n {vdd} 61.3n 0 62.5n 0 
+ 62.55n {vdd} 63.75n {vdd} 63.8n 0 65n 0 65.05n {vdd} 66.25n {vdd} 66.3n 0 
+ 67.5n 0 67.55n {vdd} 68.75n {vdd} 68.8n 0 70n 0 70.05n {vdd} 71.25n {vdd} 
+ 71.3n 0 72.5n 0 72.55n {vdd} 73.75n {vdd} 73.8n 0 75n 0 75.05n {vdd} 
+ 76.25n {vdd} 76.3n 0 77.5n 0 77.55n {vdd} 78.75n {vdd} 78.8n 0 80n 0 
+ 80.05n {vdd} 110n {vdd} 110.05n 0)
vinp inp_source 0 {vcm + 0.053125}
vinn inn_source 0 {vcm - 0.053125}

.options method=gear klu

.control
save i(vdd) i(vrefh) i(vrefl)
* The encoder's bridges make ngspice cut trtol from 7 to 1 for the whole
* circuit. Every current is averaged over a held state, so the default is
* restored. The operating point leaves latches metastable (889 uA at ff_hot).
* The 40 ps maximum step lets them resolve within the first nanosecond, and
* with 1 ns steps they stayed, so the step must not be raised.
set xtrtol=7
tran 1n 130n 0 40p

* CURRENT IN EACH HELD STATE
* Supply and both references, each taken as a magnitude, averaged over a
* window that starts once the state is reached.
let missing = 1e99
let sleep_low = missing
let sleep_high = missing
let assert_high = missing
let assert_low = missing
let drawn = abs(i(vdd)) + abs(i(vrefh)) + abs(i(vrefl))
meas tran sleep_low avg drawn from=5n to=20n
meas tran sleep_high avg drawn from=25n to=40n
meas tran assert_high avg drawn from=95n to=110n
meas tran assert_low avg drawn from=115n to=130n
if ( (sleep_low ge missing) or (sleep_high ge missing) or (assert_high ge missing) or (assert_low ge missing) )
  echo "error: a current measure failed"
else
  let idd_sleep_clock_low_ua = sleep_low*1e6
  let idd_sleep_clock_high_ua = sleep_high*1e6
  let idd_asserted_clock_high_ua = assert_high*1e6
  let idd_asserted_clock_low_ua = assert_low*1e6
  echo "idd_sleep_clock_low_ua = $&idd_sleep_clock_low_ua"
  echo "idd_sleep_clock_high_ua = $&idd_sleep_clock_high_ua"
  echo "idd_asserted_clock_high_ua = $&idd_asserted_clock_high_ua"
  echo "idd_asserted_clock_low_ua = $&idd_asserted_clock_low_ua"
  let worst = idd_sleep_clock_low_ua
  if ( idd_sleep_clock_high_ua gt worst )
    let worst = idd_sleep_clock_high_ua
  end
  if ( idd_asserted_clock_high_ua gt worst )
    let worst = idd_asserted_clock_high_ua
  end
  if ( idd_asserted_clock_low_ua gt worst )
    let worst = idd_asserted_clock_low_ua
  end
  echo "idd_ua = $&worst"
end
.endc
.end

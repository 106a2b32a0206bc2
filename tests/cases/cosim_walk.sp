encoder connection walk through d_cosim

.param vddd=1.2
.option noinit
.param tper=2.5n tedge=30p tdata=0.4n rsource=1k
.func at(n) {n*tper + tdata}

* The output delay stands for the clock-to-output time of the code flip-flops.
* It must stay below 0.6 ns for the power-down check in cycle 73.
.model encoder_model d_cosim simulation="$ROOT/build/encoder/encoder.so" delay=200p
.include "$ROOT/bench/encoder.inc"

* STIMULUS
* Cycles 0 to 6 all ones, 7 to 37 thermometer t[n-7:0], 38 all zero,
* 39 to 68 a single one on bit n-38, 69 all zero, all ones from 70.
* Every bit changes tdata after the rising clock edge, as a comparator would.
.subckt walk_bit out k=1
vbit drive 0 pwl(0 {vddd}
+ {at(7)} {vddd} {at(7)+tedge} 0 {at(7+k)} 0 {at(7+k)+tedge} {vddd}
+ {at(38)} {vddd} {at(38)+tedge} 0 {at(38+k)} 0 {at(38+k)+tedge} {vddd}
+ {at(39+k)} {vddd} {at(39+k)+tedge} 0 {at(70)} 0 {at(70)+tedge} {vddd})
rbit drive out {rsource}
.ends walk_bit

vbit0 drive0 0 pwl(0 {vddd} {at(38)} {vddd} {at(38)+tedge} 0 {at(70)} 0 {at(70)+tedge} {vddd})
rbit0 drive0 t0 {rsource}
xbit1 t1 walk_bit k=1
xbit2 t2 walk_bit k=2
xbit3 t3 walk_bit k=3
xbit4 t4 walk_bit k=4
xbit5 t5 walk_bit k=5
xbit6 t6 walk_bit k=6
xbit7 t7 walk_bit k=7
xbit8 t8 walk_bit k=8
xbit9 t9 walk_bit k=9
xbit10 t10 walk_bit k=10
xbit11 t11 walk_bit k=11
xbit12 t12 walk_bit k=12
xbit13 t13 walk_bit k=13
xbit14 t14 walk_bit k=14
xbit15 t15 walk_bit k=15
xbit16 t16 walk_bit k=16
xbit17 t17 walk_bit k=17
xbit18 t18 walk_bit k=18
xbit19 t19 walk_bit k=19
xbit20 t20 walk_bit k=20
xbit21 t21 walk_bit k=21
xbit22 t22 walk_bit k=22
xbit23 t23 walk_bit k=23
xbit24 t24 walk_bit k=24
xbit25 t25 walk_bit k=25
xbit26 t26 walk_bit k=26
xbit27 t27 walk_bit k=27
xbit28 t28 walk_bit k=28
xbit29 t29 walk_bit k=29
xbit30 t30 walk_bit k=30

vclk clk_drive 0 pulse(0 {vddd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
rclk clk_drive clk {rsource}

* Power-down is released in cycle 3, asserted in cycle 73 while CLK is high,
* and released again in cycle 76.
vpd pd_drive 0 pwl(0 {vddd} {3*tper+0.5n} {vddd} {3*tper+0.5n+tedge} 0
+ {73*tper+0.3n} 0 {73*tper+0.3n+tedge} {vddd}
+ {76*tper+0.5n} {vddd} {76*tper+0.5n+tedge} 0)
rpd pd_drive pd {rsource}

vsupply vddd 0 {vddd}

* DEVICE UNDER TEST
xdut t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ clk pd code0 code1 code2 code3 code4 encoder_dut

.control
save v(code0) v(code1) v(code2) v(code3) v(code4) v(vddd)
tran 5p 202.5n
linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(vddd)
let tstep = time[1] - time[0]

* EXPECTED CODES
* The code of the sample taken in cycle n is read in cycle n+2, 0.5 ns after
* the rising edge that loads it, which holds for any d_cosim delay under
* 0.5 ns.
let tper = 2.5n
let checks = 69
let when = vector(checks)
let want = vector(checks)
let same = unitvec(checks)

* power-down held, then released in cycle 3
let when[0] = 3*tper + 0.5n
let want[0] = 0
let when[1] = 6*tper + 0.5n
let want[1] = 0
let when[2] = 7*tper + 0.5n
let want[2] = 31

* thermometer walk
let k = 0
repeat 31
  let when[3+k] = (9+k)*tper + 0.5n
  let want[3+k] = k + 1
  let k = k + 1
end
let when[34] = 40*tper + 0.5n
let want[34] = 0

* single one, which the three-input gates must reject
let k = 1
repeat 30
  let when[34+k] = (40+k)*tper + 0.5n
  let want[34+k] = k + 1
  let same[34+k] = 0
  let k = k + 1
end

* asynchronous power-down and second release
let when[65] = 73*tper + 0.2n
let want[65] = 31
let when[66] = 73*tper + 0.9n
let want[66] = 0
let when[67] = 79*tper + 0.5n
let want[67] = 0
let when[68] = 80*tper + 0.5n
let want[68] = 31

* COMPARE
* ngspice treats > as a redirection in control lines, so gt is used.
let passed = 0
let i = 0
repeat $&checks
  let point = floor(when[i]/tstep + 0.5)
  let half = vddd[point]/2
  let got = (code0[point] gt half) + 2*(code1[point] gt half) + 4*(code2[point] gt half) + 8*(code3[point] gt half) + 16*(code4[point] gt half)
  let expected = want[i]
  let equal = same[i]
  let time_ns = when[i]*1e9
  if equal
    if got eq expected
      let passed = passed + 1
    else
      echo "mismatch at $&time_ns ns: code $&got, expected $&expected"
    end
  else
    if got ne expected
      let passed = passed + 1
    else
      echo "mismatch at $&time_ns ns: code $&got, expected any code but $&expected"
    end
  end
  let i = i + 1
end

let failed = checks - passed
echo "$&passed passed, $&failed failed"
if failed gt 0
  quit 1
end
quit 0
.endc
.end

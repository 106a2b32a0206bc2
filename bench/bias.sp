bias generator: start-up on a slow supply ramp and loop settling after a charge kick
.option reltol=1e-4 method=gear

* SLICE LOAD
* The comparator's bias input as the bias generator sees it: its diode, its
* power-down pull-up (off), the gates of the two tails and the bleed reference,
* and the bank's 100 fF of ISLICE wire. The tails' drains are tied to VDD, so
* they carry no current and show their full gate capacitance, which is the
* slower case for the bias line. Whole comparators would cost 93 slices of
* simulation over the 10 us ramp.
.subckt slice_bias_load ISLICE VDD VSS
xdiode ISLICE ISLICE VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
xpark ISLICE VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
xtail1 VDD ISLICE VDD VDD sg13_lv_pmos w=80u l=0.5u ng=16
xtail2 VDD ISLICE VDD VDD sg13_lv_pmos w=80u l=0.5u ng=16
xbleed VDD ISLICE VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2
cwire ISLICE VSS 100f
.ends slice_bias_load

.subckt slice_bias_bank I1 I2 I3 I4 I5 I6 I7 I8 I9 I10 I11 I12 I13 I14 I15 I16
+ I17 I18 I19 I20 I21 I22 I23 I24 I25 I26 I27 I28 I29 I30 I31 VDD VSS
xload1 I1 VDD VSS slice_bias_load
xload2 I2 VDD VSS slice_bias_load
xload3 I3 VDD VSS slice_bias_load
xload4 I4 VDD VSS slice_bias_load
xload5 I5 VDD VSS slice_bias_load
xload6 I6 VDD VSS slice_bias_load
xload7 I7 VDD VSS slice_bias_load
xload8 I8 VDD VSS slice_bias_load
xload9 I9 VDD VSS slice_bias_load
xload10 I10 VDD VSS slice_bias_load
xload11 I11 VDD VSS slice_bias_load
xload12 I12 VDD VSS slice_bias_load
xload13 I13 VDD VSS slice_bias_load
xload14 I14 VDD VSS slice_bias_load
xload15 I15 VDD VSS slice_bias_load
xload16 I16 VDD VSS slice_bias_load
xload17 I17 VDD VSS slice_bias_load
xload18 I18 VDD VSS slice_bias_load
xload19 I19 VDD VSS slice_bias_load
xload20 I20 VDD VSS slice_bias_load
xload21 I21 VDD VSS slice_bias_load
xload22 I22 VDD VSS slice_bias_load
xload23 I23 VDD VSS slice_bias_load
xload24 I24 VDD VSS slice_bias_load
xload25 I25 VDD VSS slice_bias_load
xload26 I26 VDD VSS slice_bias_load
xload27 I27 VDD VSS slice_bias_load
xload28 I28 VDD VSS slice_bias_load
xload29 I29 VDD VSS slice_bias_load
xload30 I30 VDD VSS slice_bias_load
xload31 I31 VDD VSS slice_bias_load
.ends slice_bias_bank

* RAMPED COPY
* Supply from 0 V to vdd in 10 us, no initial conditions, PD held low.
vramp supr 0 pwl(0 0 10u {vdd})
vcorer supr vddr 0
vloadr supr vddlr 0
vpdr pdsr 0 0
rpdr pdsr pdr 100
xbiasr pdr sr1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20
+ r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 vddr 0 bias
vsenser r1 sr1 0
xloadr r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20
+ r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 vddlr 0 slice_bias_bank

* STARTED COPY
* Supply at vdd from the start, core set on by nodeset; kicked after the ramp.
vsups sups 0 {vdd}
vcores sups vdds 0
vloads sups vddls 0
vpds pdss 0 0
rpds pdss pds 100
xbiass pds ss1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20
+ s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 vdds 0 bias
vsenses s1 ss1 0
xloads s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20
+ s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 vddls 0 slice_bias_bank
.nodeset v(xbiass.vbc)={0.45*vdd} v(xbiass.vbp)={0.45*vdd} v(xbiass.vbn)={0.45*vdd}

* CHARGE KICK
* 50 uA for 300 ps into the core's NMOS gate line, about 15 fC.
ikick 0 xbiass.vbc pulse(0 50u 10.5u 50p 50p 250p 1)

* WAKE COPY
* In power-down from the start, released by a 100 ps edge through 100 ohm.
vsupw supw 0 {vdd}
vcorew supw vddw 0
vloadw supw vddlw 0
vpdw pdsw 0 pwl(0 {vdd} 10.52u {vdd} 10.5201u 0)
rpdw pdsw pdw 100
xbiasw pdw sw1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20
+ w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 vddw 0 bias
vsensew w1 sw1 0
xloadw w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20
+ w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 vddlw 0 slice_bias_bank

.control
save i(vsenser) i(vsenses) i(vsensew) i(vcorer) i(vcores) i(vcorew) i(vloadw)
tran 2n 10.56u

* Every measure starts from a sentinel, because a failed one keeps its old value.
let missing = 1e99

* START RATIO
let islice_ramped = missing
let islice_started = missing
let icore_ramped = missing
let icore_started = missing
meas tran islice_ramped avg i(vsenser) from=10.45u to=10.49u
meas tran islice_started avg i(vsenses) from=10.45u to=10.49u
meas tran icore_ramped avg i(vcorer) from=10.45u to=10.49u
meas tran icore_started avg i(vcores) from=10.45u to=10.49u
if ( (islice_ramped ge missing) or (islice_started ge missing) or (icore_ramped ge missing) or (icore_started ge missing) )
  echo "error: a start-up measure failed"
else
  let islice_ramped_ua = islice_ramped*1e6
  let islice_started_ua = islice_started*1e6
  let icore_ramped_ua = icore_ramped*1e6
  let icore_started_ua = icore_started*1e6
  echo "ISLICE1 ramped $&islice_ramped_ua uA, started $&islice_started_ua uA"
  echo "bias supply ramped $&icore_ramped_ua uA, started $&icore_started_ua uA"
  * a dead reference would give a large ratio that passes a lower bound
  if ( (islice_started gt 5e-6) and (icore_started gt 20e-6) )
    let start_ratio = islice_ramped/islice_started
    echo "start_ratio = $&start_ratio"
  else
    echo "error: the started copy carries no current"
  end
end

* LOOP SETTLING
let islice_final = missing
let islice_low = missing
let islice_high = missing
let islice_peak = missing
let islice_dip = missing
meas tran islice_final avg i(vsenses) from=10.515u to=10.52u
meas tran islice_low min i(vsenses) from=10.51u to=10.52u
meas tran islice_high max i(vsenses) from=10.51u to=10.52u
meas tran islice_peak max i(vsenses) from=10.5u to=10.51u
meas tran islice_dip min i(vsenses) from=10.5u to=10.51u
if ( (islice_final ge missing) or (islice_low ge missing) or (islice_high ge missing) or (islice_peak ge missing) or (islice_dip ge missing) )
  echo "error: a settling measure failed"
else
  let band_low = islice_final*0.99
  let band_high = islice_final*1.01
  if ( (islice_low lt band_low) or (islice_high gt band_high) or (islice_final lt 5e-6) )
    echo "error: the current has not settled 10 ns after the kick"
  else
    let settle_exit = 10.5u
    if ( islice_peak gt band_high )
      let exit_high = missing
      meas tran exit_high when i(vsenses)=band_high fall=last from=10.5u to=10.52u
      if ( exit_high ge missing )
        echo "error: the upper band crossing was not found"
        let settle_exit = missing
      else
        if ( exit_high gt settle_exit )
          let settle_exit = exit_high
        end
      end
    end
    if ( islice_dip lt band_low )
      let exit_low = missing
      meas tran exit_low when i(vsenses)=band_low rise=last from=10.5u to=10.52u
      if ( exit_low ge missing )
        echo "error: the lower band crossing was not found"
        let settle_exit = missing
      else
        if ( exit_low gt settle_exit )
          let settle_exit = exit_low
        end
      end
    end
    if ( settle_exit lt missing )
      let settle_ns = (settle_exit - 10.5u)*1e9
      echo "settle_ns = $&settle_ns"
    end
  end
end

* WAKE AND POWER-DOWN CURRENT
* Logged for the design notes, not judged here.
let ipd_core = missing
let ipd_load = missing
let iwake_final = missing
meas tran ipd_core avg i(vcorew) from=10.4u to=10.5u
meas tran ipd_load avg i(vloadw) from=10.4u to=10.5u
meas tran iwake_final avg i(vsensew) from=10.555u to=10.56u
if ( (ipd_core ge missing) or (ipd_load ge missing) or (iwake_final ge missing) )
  echo "error: a wake or power-down measure failed"
else
  let ipd_core_na = ipd_core*1e9
  let ipd_load_na = ipd_load*1e9
  let wake_low = iwake_final*0.99
  let wake_high = iwake_final*1.01
  let wake_in = missing
  let wake_over = missing
  let wake_max = missing
  meas tran wake_max max i(vsensew) from=10.52u to=10.56u
  * a crossing that never happens would be a failed measure, so look first
  if ( wake_max lt missing )
    meas tran wake_in when i(vsensew)=wake_low rise=last from=10.52u to=10.56u
    if ( wake_max gt wake_high )
      meas tran wake_over when i(vsensew)=wake_high fall=last from=10.52u to=10.56u
    end
  end
  let wake_end = 10.52005u
  if ( (wake_in lt missing) and (wake_in gt wake_end) )
    let wake_end = wake_in
  end
  if ( (wake_over lt missing) and (wake_over gt wake_end) )
    let wake_end = wake_over
  end
  let wake_ns = (wake_end - 10.52005u)*1e9
  let iwake_ua = iwake_final*1e6
  echo "power-down supply current: bias $&ipd_core_na nA, slice loads $&ipd_load_na nA"
  echo "wake from PD release to within 1% of $&iwake_ua uA: $&wake_ns ns"
end
.endc
.end

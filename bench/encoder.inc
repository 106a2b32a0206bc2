.subckt encoder_dut T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10
+ T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21
+ T22 T23 T24 T25 T26 T27 T28 T29 T30 CLK PD
+ CODE0 CODE1 CODE2 CODE3 CODE4

* INPUT LOAD
* Estimated standard-cell D input plus wire on every pin
cin_t0 T0 0 5f
cin_t1 T1 0 5f
cin_t2 T2 0 5f
cin_t3 T3 0 5f
cin_t4 T4 0 5f
cin_t5 T5 0 5f
cin_t6 T6 0 5f
cin_t7 T7 0 5f
cin_t8 T8 0 5f
cin_t9 T9 0 5f
cin_t10 T10 0 5f
cin_t11 T11 0 5f
cin_t12 T12 0 5f
cin_t13 T13 0 5f
cin_t14 T14 0 5f
cin_t15 T15 0 5f
cin_t16 T16 0 5f
cin_t17 T17 0 5f
cin_t18 T18 0 5f
cin_t19 T19 0 5f
cin_t20 T20 0 5f
cin_t21 T21 0 5f
cin_t22 T22 0 5f
cin_t23 T23 0 5f
cin_t24 T24 0 5f
cin_t25 T25 0 5f
cin_t26 T26 0 5f
cin_t27 T27 0 5f
cin_t28 T28 0 5f
cin_t29 T29 0 5f
cin_t30 T30 0 5f
cin_clk CLK 0 5f
cin_pd PD 0 5f

* INPUT BRIDGES
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
ainput [ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10
+ T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21
+ T22 T23 T24 T25 T26 T27 T28 T29 T30 CLK PD ]
+ [ t0_d t1_d t2_d t3_d t4_d t5_d t6_d t7_d t8_d t9_d t10_d
+ t11_d t12_d t13_d t14_d t15_d t16_d t17_d t18_d t19_d t20_d t21_d
+ t22_d t23_d t24_d t25_d t26_d t27_d t28_d t29_d t30_d clk_d pd_d ] to_logic

* ENCODER
* The order must match inputs.h and outputs.h from vlnggen. Verilator lists
* clk and pd ahead of t, and the shim takes every vector MSB first.
aencoder [ clk_d pd_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d
+ t21_d t20_d t19_d t18_d t17_d t16_d t15_d t14_d t13_d t12_d t11_d
+ t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d ]
+ [ code4_d code3_d code2_d code1_d code0_d ] encoder_model

* OUTPUT BRIDGES
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1p t_fall=1p
aoutput [ code0_d code1_d code2_d code3_d code4_d ]
+ [ CODE0 CODE1 CODE2 CODE3 CODE4 ] to_analog
.ends encoder_dut

* The whole converter as the testbenches drive it. A deck that includes this
* file defines the sources inp_source, inn_source, clk_source, pd and vdd, and
* the d_cosim model encoder_model.
.param vcm=0.25

* REFERENCES
vrefh refh_source 0 {vcm + 0.1}
rrefh refh_source refh 2
vrefl refl_source 0 {vcm - 0.1}
rrefl refl_source refl 2

* SOURCE IMPEDANCES
rinp inp_source inp 50
rinn inn_source inn 50
rclk clk_source clk 50

* CONVERTER AND ENCODER
xadc inp inn refh refl clk pd
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdd 0 regflash
xencoder t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 clk pd code0 code1 code2 code3 code4
+ encoder_dut

.subckt regflash INP INN REFH REFL CLK PD
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VDD VSS
xbias PD
+ islice1 islice2 islice3 islice4 islice5 islice6 islice7 islice8 islice9 islice10
+ islice11 islice12 islice13 islice14 islice15 islice16 islice17 islice18 islice19 islice20
+ islice21 islice22 islice23 islice24 islice25 islice26 islice27 islice28 islice29 islice30
+ islice31 VDD VSS bias
xclock CLK PD clkbank clkbbank pdbank pdbbank VDD VSS clock_buffer
xbank INP INN REFH REFL clkbank clkbbank pdbank pdbbank
+ islice1 islice2 islice3 islice4 islice5 islice6 islice7 islice8 islice9 islice10
+ islice11 islice12 islice13 islice14 islice15 islice16 islice17 islice18 islice19 islice20
+ islice21 islice22 islice23 islice24 islice25 islice26 islice27 islice28 islice29 islice30
+ islice31
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VDD VSS bank
.ends regflash

.subckt comparator INP INN REFP REFN CLK CLKB ISLICE PD PDB OUT VDD VSS

* SLICE BIAS
* Takes the 40 uA ISLICE sink; the preamp tails copy it 2:1.
xbias ISLICE ISLICE VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
* Pulls the tail gates to VDD in power-down, so the tails stay off whatever
* the open sink leaks.
xbpark ISLICE PDB VDD VDD sg13_lv_pmos w=1u l=0.13u

xpre INP INN REFP REFN pop pon ISLICE PD PDB VDD VSS preamp
xlat pop pon CLK CLKB lop lon VDD VSS latch
xpost lop lon CLK CLKB PD PDB OUT VDD VSS postamp
.ends comparator

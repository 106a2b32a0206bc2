.subckt comparator INP INN REFP REFN CLK CLKB ISLICE PD PDB OUT VDD VSS

* SLICE BIAS
* Takes the 40 uA ISLICE sink; the preamp tails copy it 4:1. Like the
* tails it has no series switch, so the copy ratio holds at every corner.
xbias ISLICE ISLICE VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
* Pulls the tail gates to VDD in power-down, so the tails stay off whatever
* the open sink leaks.
xbpark ISLICE PDB VDD VDD sg13_lv_pmos w=1u l=0.13u

* EQUALISER TIMING
* EQ = NOR(CLKB, CLKB delayed), so it rises 0.3 to 0.4 ns after the clock
* (once the latch has decided) and falls with the clock. The first inverter
* is minimum size to keep the CLKB load small; the slow second one sets the
* delay.
xeq0p eqc0 CLKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xeq0n eqc0 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xeq1p clkbd eqc0 VDD VDD sg13_lv_pmos w=1u l=0.5u
xeq1n clkbd eqc0 VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xnorp1 norm CLKB VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xnorp2 eq clkbd norm VDD sg13_lv_pmos w=1.5u l=0.13u
xnorn1 eq CLKB VSS VSS sg13_lv_nmos w=0.75u l=0.13u
xnorn2 eq clkbd VSS VSS sg13_lv_nmos w=0.75u l=0.13u

* HOLD ENABLE
* eqc0 is CLK delayed by one gate; its complement comes from a second one,
* minimum size because it drives only the clocked inverter's 2u PMOS gate.
xhebp heb eqc0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xhebn heb eqc0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

xpre INP INN REFP REFN pop pon ISLICE eq PD PDB VDD VSS preamp
xlat pop pon CLK CLKB PDB lop lon VDD VSS latch
xpost lop lon CLK CLKB eqc0 heb PD PDB OUT VDD VSS postamp
.ends comparator

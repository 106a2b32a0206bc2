.subckt clock_buffer CLKIN PD CLK CLKB PDBUF PDB VDD VSS

* POWER-DOWN GATE
xpdinvp pdi PD VDD VDD sg13_lv_pmos w=1u l=0.13u
xpdinvn pdi PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnandp1 nand CLKIN VDD VDD sg13_lv_pmos w=2u l=0.13u  ; only gate that CLKIN sees through 50 ohm
xnandp2 nand pdi VDD VDD sg13_lv_pmos w=2u l=0.13u
xnandn1 nand CLKIN nnand VSS sg13_lv_nmos w=2u l=0.13u
xnandn2 nnand pdi VSS VSS sg13_lv_nmos w=2u l=0.13u

* SPLIT DRIVER
* Drives the pass gate of the CLKB path hard, so its delay tracks one inverter.
xsplit1p nsplit nand VDD VDD sg13_lv_pmos w=4u l=0.13u
xsplit1n nsplit nand VSS VSS sg13_lv_nmos w=2u l=0.13u
xsplit2p gate nsplit VDD VDD sg13_lv_pmos w=12u l=0.13u
xsplit2n gate nsplit VSS VSS sg13_lv_nmos w=6u l=0.13u

* CLK PATH
* First inverter is skewed strong-low to cancel the duty-cycle error of the
* odd stage count against the even CLKB path.
xclk1p nclk1 gate VDD VDD sg13_lv_pmos w=4u l=0.13u
xclk1n nclk1 gate VSS VSS sg13_lv_nmos w=6u l=0.13u
xclk2p nclk2 nclk1 VDD VDD sg13_lv_pmos w=24u l=0.13u
xclk2n nclk2 nclk1 VSS VSS sg13_lv_nmos w=12u l=0.13u
xclk3p CLK nclk2 VDD VDD sg13_lv_pmos w=96u l=0.13u ng=16
xclk3n CLK nclk2 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=8

* CLKB PATH
* The always-on pass gate stands in for one inversion.
xpassn nclkb0 VDD gate VSS sg13_lv_nmos w=3u l=0.13u
xpassp nclkb0 VSS gate VDD sg13_lv_pmos w=6u l=0.13u
xclkb1p nclkb1 nclkb0 VDD VDD sg13_lv_pmos w=24u l=0.13u
xclkb1n nclkb1 nclkb0 VSS VSS sg13_lv_nmos w=12u l=0.13u
xclkb2p CLKB nclkb1 VDD VDD sg13_lv_pmos w=96u l=0.13u ng=16
xclkb2n CLKB nclkb1 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=8

* CROSS-COUPLED ALIGNMENT
* Weak latches between the complementary nodes pull the two crossings together.
* They only carry current while an edge is in flight.
xalign1p nclk2 nclkb1 VDD VDD sg13_lv_pmos w=4u l=0.13u
xalign1n nclk2 nclkb1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xalign2p nclkb1 nclk2 VDD VDD sg13_lv_pmos w=4u l=0.13u
xalign2n nclkb1 nclk2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xalign3p CLK CLKB VDD VDD sg13_lv_pmos w=16u l=0.13u  ; one sixth of the output driver
xalign3n CLK CLKB VSS VSS sg13_lv_nmos w=8u l=0.13u
xalign4p CLKB CLK VDD VDD sg13_lv_pmos w=16u l=0.13u
xalign4n CLKB CLK VSS VSS sg13_lv_nmos w=8u l=0.13u

* POWER-DOWN OUTPUTS
xpdmidp pdmid pdi VDD VDD sg13_lv_pmos w=2u l=0.13u
xpdmidn pdmid pdi VSS VSS sg13_lv_nmos w=1u l=0.13u
xpdbufp PDBUF pdi VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2  ; about 0.7 pF of slice gates and wire
xpdbufn PDBUF pdi VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xpdbp PDB pdmid VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
xpdbn PDB pdmid VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends clock_buffer

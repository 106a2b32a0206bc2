.subckt postamp INP INN CLK CLKB PD PDB OUT VDD VSS

* SELF-BIASED AMPLIFIER
* L = 0.5 um lowers the thresholds to 0.36 V and 0.44 V at ss_cold, which
* leaves a bias window of 0.28 V at 1.08 V.
xps vps PD VDD VDD sg13_lv_pmos w=4u l=0.13u
xpt vp nb vps VDD sg13_lv_pmos w=4u l=0.5u
xp1 nb INP vp VDD sg13_lv_pmos w=2u l=0.5u
xp2 amp INN vp VDD sg13_lv_pmos w=2u l=0.5u
xn1 nb INP vn VSS sg13_lv_nmos w=1u l=0.5u
xn2 amp INN vn VSS sg13_lv_nmos w=1u l=0.5u
xnt vn nb vns VSS sg13_lv_nmos w=2u l=0.5u
xns vns PDB VSS VSS sg13_lv_nmos w=2u l=0.13u

* Parks the amplifier output low in power-down, where both tails are open and
* the node would otherwise drift to mid-rail and bias the inverter on.
xpark amp PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* INVERTER
xi1p inv amp VDD VDD sg13_lv_pmos w=1u l=0.13u
xi1n inv amp VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* HOLD LATCH
* Transparent while CLK is high and holding while it is low, so the output
* keeps the decision through the reset phase and the encoder's falling-edge
* capture has the whole reset phase as its window.
xcp1 c1 inv VDD VDD sg13_lv_pmos w=1u l=0.13u
xcp2 hold CLKB c1 VDD sg13_lv_pmos w=1u l=0.13u
xcn2 hold CLK c2 VSS sg13_lv_nmos w=0.5u l=0.13u
xcn1 c2 inv VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xfip fb hold VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xfin fb hold VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xkp1 k1 fb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xkp2 hold CLK k1 VDD sg13_lv_pmos w=0.3u l=0.13u
xkn2 hold CLKB k2 VSS sg13_lv_nmos w=0.15u l=0.13u
xkn1 k2 fb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* OUTPUT NOR
xop1 o1 fb VDD VDD sg13_lv_pmos w=2u l=0.13u
xop2 OUT PD o1 VDD sg13_lv_pmos w=2u l=0.13u
xon1 OUT fb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xon2 OUT PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends postamp

.subckt postamp INP INN CLK CLKB PD PDB OUT VDD VSS

* SELF-BIASED AMPLIFIER
* L = 0.5 um lowers the thresholds to 0.39 V and 0.45 V at ss_cold, which
* leaves a bias window of 0.25 V at 1.08 V. PMOS twice the NMOS width for
* equal pull-up and pull-down; tails twice the input devices. Small input
* devices, because the output side's swing couples back through Cgd into one
* latch node only: at twice this width it tipped 2 mV decisions at tt. The
* short series switches open both tails in power-down.
xps vps PD VDD VDD sg13_lv_pmos w=4u l=0.13u
xpt vp nb vps VDD sg13_lv_pmos w=2u l=0.5u
xp1 nb INP vp VDD sg13_lv_pmos w=1u l=0.5u
xp2 amp INN vp VDD sg13_lv_pmos w=1u l=0.5u
xn1 nb INP vn VSS sg13_lv_nmos w=0.5u l=0.5u
xn2 amp INN vn VSS sg13_lv_nmos w=0.5u l=0.5u
xnt vn nb vns VSS sg13_lv_nmos w=1u l=0.5u
xns vns PDB VSS VSS sg13_lv_nmos w=2u l=0.13u

* Parks the amplifier output low in power-down, where both tails are open and
* the node would otherwise drift to mid-rail and bias the inverter on.
xpark amp PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* INVERTER
* Minimum devices at 2:1, because only the hold latch's clocked inverter
* loads them.
xi1p inv amp VDD VDD sg13_lv_pmos w=1u l=0.13u
xi1n inv amp VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* HOLD LATCH
* Transparent while CLK is high and holding while it is low, so the output
* keeps each decision until the next one, and the encoder's capture on the
* next rising edge falls inside that window.
xcp1 c1 inv VDD VDD sg13_lv_pmos w=1u l=0.13u
xcp2 hold CLKB c1 VDD sg13_lv_pmos w=1u l=0.13u
xcn2 hold CLK c2 VSS sg13_lv_nmos w=0.5u l=0.13u
xcn1 c2 inv VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* The keeper is a quarter of the clocked inverter, so the next evaluation
* overwrites it without a fight.
xfip fb hold VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xfin fb hold VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xkp1 k1 fb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xkp2 hold CLK k1 VDD sg13_lv_pmos w=0.3u l=0.13u
xkn2 hold CLKB k2 VSS sg13_lv_nmos w=0.15u l=0.13u
xkn1 k2 fb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* OUTPUT NOR
* Series PMOS at 2u each to drive the encoder input and its wire (5 fF) with
* edges near those of the NMOS side.
xop1 o1 fb VDD VDD sg13_lv_pmos w=2u l=0.13u
xop2 OUT PD o1 VDD sg13_lv_pmos w=2u l=0.13u
xon1 OUT fb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xon2 OUT PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends postamp

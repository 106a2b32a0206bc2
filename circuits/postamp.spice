.subckt postamp INP INN CLK CLKB PD PDB OUT VDD VSS

* SELF-BIASED AMPLIFIER
* L = 0.5 um lowers the thresholds to 0.39 V and 0.45 V at ss_cold, which
* leaves a bias window of 0.25 V at 1.08 V. PMOS twice the NMOS width for
* equal pull-up and pull-down. Small input devices, because the output side's
* swing couples back through Cgd into one latch node only: at twice this
* width it tipped 2 mV decisions at tt. Tails four times the input devices:
* at twice, the drawn slice's output slewed too slowly at ss_cold to cross
* over inside the evaluation phase after a decision opposite to the reset
* state. The short series switches open both tails in power-down; at L =
* 0.13 um they stay well below the tails' resistance.
xps vps PD VDD VDD sg13_lv_pmos w=4u l=0.13u
xpt vp nb vps VDD sg13_lv_pmos w=4u l=0.5u
xp1 nb INP vp VDD sg13_lv_pmos w=1u l=0.5u
xp2 amp INN vp VDD sg13_lv_pmos w=1u l=0.5u
xn1 nb INP vn VSS sg13_lv_nmos w=0.5u l=0.5u
xn2 amp INN vn VSS sg13_lv_nmos w=0.5u l=0.5u
xnt vn nb vns VSS sg13_lv_nmos w=2u l=0.5u
xns vns PDB VSS VSS sg13_lv_nmos w=2u l=0.13u

* Parks the amplifier output low in power-down, where both tails are open and
* the node would otherwise drift to mid-rail and bias the inverter on.
xpark amp PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* INVERTER
* 2:1, and twice the minimum: the drawn wire on inv (about 5 fF) is as large
* as the clocked inverter's gates.
xi1p inv amp VDD VDD sg13_lv_pmos w=2u l=0.13u
xi1n inv amp VSS VSS sg13_lv_nmos w=1u l=0.13u

* HOLD LATCH
* Transparent while CLK is high and holding while it is low, so the output
* keeps each decision until the next one, and the encoder's capture on the
* next rising edge falls inside that window.
* The clocked inverter drives the hold node's wire (about 8 fF drawn), so it
* is twice the minimum stack.
xcp1 c1 inv VDD VDD sg13_lv_pmos w=2u l=0.13u
xcp2 hold CLKB c1 VDD sg13_lv_pmos w=2u l=0.13u
xcn2 hold CLK c2 VSS sg13_lv_nmos w=1u l=0.13u
xcn1 c2 inv VSS VSS sg13_lv_nmos w=1u l=0.13u
* The feedback inverter drives the keeper and the output NOR (2.5 um of gate
* and about 8 fF of wire), which it drove slowly at minimum size: on the
* drawn slice at ss_cold a hold node caught mid-swing as the clock fell then
* hung near 0.4 V for over a nanosecond.
xfip fb hold VDD VDD sg13_lv_pmos w=1u l=0.13u
xfin fb hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* The keeper is at most a quarter of the clocked inverter, so the next
* evaluation overwrites it without a fight.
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

.subckt postamp INP INN CLK CLKB HE HEB PD PDB OUT VDD VSS

* SELF-BIASED AMPLIFIER
* L = 0.5 um lowers the thresholds to 0.39 V and 0.45 V at ss_cold, which
* leaves a bias window of 0.25 V at 1.08 V. PMOS twice the NMOS width for
* equal pull-up and pull-down. Tails four times the input devices. The
* inputs are 1.5 times the first cut's: at its sizes the output crossed
* mid-rail up to 1.1 ns after the clock edge at ss_cold, and twice its
* sizes cost 0.17 mW more at tt for no faster decision. INP drives the output
* side, so the output falls when the latch decides high and the clocked
* inverter restores the sign. The short series switches open both tails in
* power-down; at L = 0.13 um they stay well below the tails' resistance.
xps vps PD VDD VDD sg13_lv_pmos w=6u l=0.13u
xpt vp nb vps VDD sg13_lv_pmos w=6u l=0.5u
xp1 nb INN vp VDD sg13_lv_pmos w=1.5u l=0.5u
xp2 amp INP vp VDD sg13_lv_pmos w=1.5u l=0.5u
xn1 nb INN vn VSS sg13_lv_nmos w=0.75u l=0.5u
xn2 amp INP vn VSS sg13_lv_nmos w=0.75u l=0.5u
xnt vn nb vns VSS sg13_lv_nmos w=3u l=0.5u
xns vns PDB VSS VSS sg13_lv_nmos w=3u l=0.13u

* RESET TO THE TRIP POINT
* Shorts the output to the self-bias node while CLK is low, so every
* evaluation starts from the amplifier's own trip point. Left alone the
* output followed the latch's small split through reset to a rail and had
* to slew across the supply after a decision of the other sign, which at
* ss_cold left the hold node mid-swing as the clock fell. The PMOS half is
* twice the NMOS, as in the amplifier, because both sit near mid-rail.
xrsn amp CLKB nb VSS sg13_lv_nmos w=1u l=0.13u
xrsp amp CLK nb VDD sg13_lv_pmos w=2u l=0.13u

* Parks the amplifier output low in power-down, where both tails are open and
* the node would otherwise drift to mid-rail.
xpark amp PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* HOLD LATCH
* Transparent while CLK is high and holding while it is low, so the output
* keeps each decision until the next one, and the encoder's capture on the
* next rising edge falls inside that window.
* The clocked inverter takes the amplifier output directly. It is off through
* reset, so the amplifier's mid-rail reset level draws no crowbar current,
* where an inverter in between drew it every reset phase. Its NMOS stack is
* as wide as the PMOS stack to bring its threshold down to that reset level
* (about 0.45 V at ss_cold); it drives the hold node's wire (about 8 fF).
* HE and HEB, the clock delayed by one gate in the comparator, keep it off
* for the first quarter nanosecond of evaluation at ss_cold. The reset
* level follows the latch's common mode and spread 0.39 to 0.64 V at
* ss_cold, so from the clock edge the inverter drove about one hold node in
* 25 the wrong way until the amplifier moved, and those decisions took up
* to 0.99 ns.
xcp1 c1 amp VDD VDD sg13_lv_pmos w=2u l=0.13u
xcp3 c1b HEB c1 VDD sg13_lv_pmos w=2u l=0.13u
xcp2 hold CLKB c1b VDD sg13_lv_pmos w=2u l=0.13u
xcn2 hold CLK c2b VSS sg13_lv_nmos w=2u l=0.13u
xcn3 c2b HE c2 VSS sg13_lv_nmos w=2u l=0.13u
xcn1 c2 amp VSS VSS sg13_lv_nmos w=2u l=0.13u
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

.subckt latch INP INN CLK CLKB PDB OUTP OUTN VDD VSS

* INPUT MIRRORS
* 2:1 copies of the 1.8u/0.5u preamplifier loads, so the latch sees twice
* the load current and its own mismatch is referred through twice the drive.
* The cascodes keep the latch swing off the preamplifier outputs. Their
* gates take PDB, so in power-down each cascode stacks on its idle mirror:
* with the gates on VDD the mirrors leaked 52 nA each at ff_hot.
xmp mn INP VSS VSS sg13_lv_nmos w=3.6u l=0.5u
xmn mp INN VSS VSS sg13_lv_nmos w=3.6u l=0.5u
xcp OUTN PDB mn VSS sg13_lv_nmos w=1u l=0.13u
xcn OUTP PDB mp VSS sg13_lv_nmos w=1u l=0.13u

* REGENERATION
* L = 0.3 um: at 0.13 um the NMOS threshold at ss_cold (0.57 V) sits above
* the mid-rail reset level and a decision took a nanosecond. The pair was
* also 80 % of the first cut's offset variance; 1.2 um2 cuts its threshold
* sigma to 3.6 mV (NMOS) and 2.0 mV (PMOS).
xpp OUTP OUTN VDD VDD sg13_lv_pmos w=4u l=0.3u
xpn OUTN OUTP VDD VDD sg13_lv_pmos w=4u l=0.3u
xnp OUTP OUTN tail VSS sg13_lv_nmos w=4u l=0.3u
xnn OUTN OUTP tail VSS sg13_lv_nmos w=4u l=0.3u
xtail tail CLK VSS VSS sg13_lv_nmos w=4u l=0.13u

* POWER-DOWN
* Hold both outputs at VDD in power-down. With the cascodes off they would
* float and creep up through the PMOS pair for a hundred nanoseconds.
* Minimum size, one a side, to add the least and equal drain capacitance to
* the regeneration nodes.
xpdp OUTP PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpdn OUTN PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* RESET
* L = 0.2 um for a lower threshold at the mid-rail level, where both halves
* are only weakly on at ss_cold; the PMOS half is the stronger one there.
* Under full overdrive one input mirror sinks up to about 200 uA through
* reset, and at two thirds of these widths the outputs stood up to 140 mV
* apart at the rising edge at ss_cold, enough to outvote a 1 LSB input.
* Wider gates cut the split further but load the bank clock, whose skew
* budget they would break.
xrn OUTP CLKB OUTN VSS sg13_lv_nmos w=6u l=0.2u
xrp OUTP CLK OUTN VDD sg13_lv_pmos w=9u l=0.2u
.ends latch

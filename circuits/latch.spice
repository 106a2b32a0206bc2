.subckt latch INP INN CLK CLKB OUTP OUTN VDD VSS

* INPUT MIRRORS
* 1:1 copies of the 3u/1u preamp loads, about 13 uA each. The cascodes keep
* the latch swing off the preamp outputs, which otherwise carry the last
* decision into the next one.
xmp mn INP VSS VSS sg13_lv_nmos w=3u l=1u
xmn mp INN VSS VSS sg13_lv_nmos w=3u l=1u
xcp OUTN VDD mn VSS sg13_lv_nmos w=1u l=0.13u
xcn OUTP VDD mp VSS sg13_lv_nmos w=1u l=0.13u

* REGENERATION
* Minimum-length pairs for fast regeneration; they are also the latch's
* largest offset term (see the design notes). In reset the PMOS pair, shorted
* by the gate below, carries the mirror currents and sets the mid-rail level,
* about 0.6 V at tt.
xpp OUTP OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u
xpn OUTN OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u
xnp OUTP OUTN tail VSS sg13_lv_nmos w=1u l=0.13u
xnn OUTN OUTP tail VSS sg13_lv_nmos w=1u l=0.13u
* Twice the pair width, so the tail does not limit regeneration.
xtail tail CLK VSS VSS sg13_lv_nmos w=2u l=0.13u

* RESET
* 4u gate: at mid-rail both halves are weakly on, and a 1u gate left 8 mV of
* the last decision on the outputs after the 1.25 ns reset phase.
xrn OUTP CLKB OUTN VSS sg13_lv_nmos w=4u l=0.13u
xrp OUTP CLK OUTN VDD sg13_lv_pmos w=4u l=0.13u
.ends latch

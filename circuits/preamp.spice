.subckt preamp INP INN REFP REFN OUTP OUTN BIASP PD PDB VDD VSS
* OUTP rises when INP - INN exceeds REFP - REFN.

* TAILS
* 2:1 copies of the slice's 20u/0.5u bias diode, 80 uA each at typical. Wide
* so that the tail keeps 57 mV of saturation margin at ss_cold, 1.08 V.
xs1 vt1 PD VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
xt1 cs1 BIASP vt1 VDD sg13_lv_pmos w=40u l=0.5u ng=8
xs2 vt2 PD VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
xt2 cs2 BIASP vt2 VDD sg13_lv_pmos w=40u l=0.5u ng=8

* PAIRS
* WL = 15 um2 each for about 0.6 mV of threshold sigma a device; L = 0.5 um
* because the kit's 2 nm length mismatch does not scale with area. Each pair
* sits in its own well, tied to its common source.
xp1a OUTN INP cs1 cs1 sg13_lv_pmos w=30u l=0.5u ng=6
xp1b OUTP REFP cs1 cs1 sg13_lv_pmos w=30u l=0.5u ng=6
xp2a OUTP INN cs2 cs2 sg13_lv_pmos w=30u l=0.5u ng=6
xp2b OUTN REFN cs2 cs2 sg13_lv_pmos w=30u l=0.5u ng=6

* LOADS
* 3u/1u diodes in strong inversion at about 13 uA, so the gain is gm,in/gm,load
* of 2.3 to 3.2 over the corners while the drains stay near 0.40 V, low enough
* for the pair at REFL + 6 mV to stay saturated at ff_hot.
xdp OUTP OUTP VSS VSS sg13_lv_nmos w=3u l=1u
xdn OUTN OUTN VSS VSS sg13_lv_nmos w=3u l=1u

* Pull the loads to ground in power-down. Left alone they discharge only
* through their own diodes, and the latch mirrors copy that tail of current
* for tens of nanoseconds after PD rises.
xparkp OUTP PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xparkn OUTN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* BLEEDS
* A quarter-size copy of the tail (10 uA) into a 2u/2u diode, mirrored 6:1
* into each output, takes about three quarters of the 80 uA load current.
* Long devices because their mismatch is referred through the preamp gain.
xsr vr PD VDD VDD sg13_lv_pmos w=2u l=0.13u
xmr nb BIASP vr VDD sg13_lv_pmos w=5u l=0.5u
xdr nb nb nbs VSS sg13_lv_nmos w=2u l=2u
xsd nbs PDB VSS VSS sg13_lv_nmos w=2u l=0.13u
xbp OUTP nb bps VSS sg13_lv_nmos w=12u l=2u ng=2
xsp bps PDB VSS VSS sg13_lv_nmos w=4u l=0.13u
xbn OUTN nb bns VSS sg13_lv_nmos w=12u l=2u ng=2
xsn bns PDB VSS VSS sg13_lv_nmos w=4u l=0.13u
.ends preamp

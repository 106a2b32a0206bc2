.subckt preamp INP INN REFP REFN OUTP OUTN BIASP EQ PD PDB VDD VSS
* OUTP rises when INP - INN exceeds REFP - REFN.

* TAILS
* 4:1 copies of the slice's 20u/0.5u bias diode, 160 uA each at typical,
* for twice the first cut's pair gm and so twice its bandwidth. Same 5u
* fingers as the diode and the bleed reference. No series switch: PD pulls
* BIASP to VDD, which leaves each tail 20 nA of leakage at ff_hot, and a
* switch in series only left a floating node between two off devices whose
* slow discharge outlasted the power-down bench's windows.
xt1 cs1 BIASP VDD VDD sg13_lv_pmos w=80u l=0.5u ng=16
xt2 cs2 BIASP VDD VDD sg13_lv_pmos w=80u l=0.5u ng=16

* PAIRS
* WL = 10 um2 each, about 0.7 mV of threshold sigma a device. L = 0.5 um
* because the kit's 2 nm length mismatch does not scale with area; 20u keeps
* the drain capacitance on the load nodes down. Each pair sits in its own
* well, tied to its common source.
xp1a OUTN INP cs1 cs1 sg13_lv_pmos w=20u l=0.5u ng=4
xp1b OUTP REFP cs1 cs1 sg13_lv_pmos w=20u l=0.5u ng=4
xp2a OUTP INN cs2 cs2 sg13_lv_pmos w=20u l=0.5u ng=4
xp2b OUTN REFN cs2 cs2 sg13_lv_pmos w=20u l=0.5u ng=4

* Pull the common sources and their wells to ground in power-down. Left
* floating, each well discharged only through its pair in subthreshold, and
* that slow tail of current was most of the slice's power-down figure.
* 0.5u empties a common source within a few nanoseconds and leaks nA onto
* it in operation.
xcsd1 cs1 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcsd2 cs2 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* LOADS
* Short diodes for bandwidth: at L = 1 um their gates and the latch mirrors'
* held the first cut near 0.3 GHz. About 10 uA each at typical, 4 uA at
* ss_cold and 19 uA at ff_hot, so the gain stays between 2.7 and 4.1 and
* the drains low enough for the pair at REFL + 6 mV at ff_hot.
xdp OUTP OUTP VSS VSS sg13_lv_nmos w=1.8u l=0.5u
xdn OUTN OUTN VSS VSS sg13_lv_nmos w=1.8u l=0.5u

* Pull the loads to ground in power-down. Left alone they discharge only
* through their own diodes, and the latch mirrors copy that tail of current
* for tens of nanoseconds after PD rises.
xparkp OUTP PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xparkn OUTN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* OVERDRIVE CLAMPS
* Each output is fed from VDD by a follower on the other output, so under
* full overdrive the starved node stops about a threshold below its
* partner instead of falling to ground. At rest both are off (Vgs = 0).
* Without them the low node fell to 0.02 V at ss_cold and the latch and
* its reset saw the whole imbalance. One 1u follower a side held it at
* 0.05 V and two hold 0.08 V; longer or wider ones would load the nodes
* that set the preamplifier's bandwidth.
xclp VDD OUTN OUTP VSS sg13_lv_nmos w=2u l=0.5u ng=2
xcln VDD OUTP OUTN VSS sg13_lv_nmos w=2u l=0.5u ng=2

* BLEED REFERENCE
* Two tail fingers (20 uA) pass through a replica of the input pairs, so
* the copy sits at the tails' own drain voltage and tracks them over the
* corners. The replica's gates take the taps, whose mean is the input
* common mode.
xmr rm BIASP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2
xrpa nb REFP rm rm sg13_lv_pmos w=2.67u l=0.5u
xrpb nb REFN rm rm sg13_lv_pmos w=2.67u l=0.5u
xdr nb nb nbs VSS sg13_lv_nmos w=4u l=2u ng=4
xsd nbs PDB VSS VSS sg13_lv_nmos w=2u l=0.13u

* BLEEDS
* 30 fingers against the reference's 4, the same 1u/2u finger and switch
* current density, so each output loses 7.5 x 20 uA of its 160 uA whatever
* the corner. Long and wide because their gm exceeds the pairs' and their
* mismatch reaches the input nearly undivided.
xbp OUTP nb bps VSS sg13_lv_nmos w=30u l=2u ng=30
xsp bps PDB VSS VSS sg13_lv_nmos w=15u l=0.13u
xbn OUTN nb bns VSS sg13_lv_nmos w=30u l=2u ng=30
xsn bns PDB VSS VSS sg13_lv_nmos w=15u l=0.13u

* EQUALISER
* Shorts the outputs from just after the latch has decided until the clock
* falls, so every decision starts from a reset preamplifier and none carries
* the memory of a full overdrive. About 250 ohm at typical.
xeq OUTP EQ OUTN VSS sg13_lv_nmos w=4u l=0.13u
.ends preamp

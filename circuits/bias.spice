.subckt bias PD ISLICE1 ISLICE2 ISLICE3 ISLICE4 ISLICE5 ISLICE6 ISLICE7 ISLICE8 ISLICE9
+ ISLICE10 ISLICE11 ISLICE12 ISLICE13 ISLICE14 ISLICE15 ISLICE16 ISLICE17 ISLICE18
+ ISLICE19 ISLICE20 ISLICE21 ISLICE22 ISLICE23 ISLICE24 ISLICE25 ISLICE26 ISLICE27
+ ISLICE28 ISLICE29 ISLICE30 ISLICE31 VDD VSS

* POWER-DOWN INVERTER
xpdinvp pdb PD VDD VDD sg13_lv_pmos w=2u l=0.13u  ; 31 sink switches and the core switches
xpdinvn pdb PD VSS VSS sg13_lv_nmos w=1u l=0.13u

* BETA-MULTIPLIER CORE
* About 60 uA a branch at tt, in strong inversion. A lower Vov (longer or wider
* devices) was tried and spreads the current more, 0.43x at ss_cold.
xcore1 vbc vbc VSS VSS sg13_lv_nmos w=2u l=0.3u  ; short L keeps the core's slow mode near 1 ns
xcore2 ndeg vbc nres VSS sg13_lv_nmos w=16u l=0.3u ng=8  ; K = 8
xcoresw vbp pdb ndeg VSS sg13_lv_nmos w=2u l=0.13u  ; opens the long core2 in power-down
xres nres VSS VSS rppd w=0.5u l=4.9u b=0  ; about 2.6 kohm at tt, sets 40 uA a sink
xcore4 vbp vbp VDD VDD sg13_lv_pmos w=2u l=0.3u  ; 1:1 PMOS mirror, same L as the NMOS for the same slow mode
xcore3 vbc vbp VDD VDD sg13_lv_pmos w=2u l=0.3u  ; sized as core4 so both branches carry 40 uA

* OUTPUT DIODE AND GATE LINE
* The sinks hang on their own diode, not on core1, because the core's positive
* feedback (loop gain about 0.7) slows that node about threefold.
xout5 vbn vbp VDD VDD sg13_lv_pmos w=4.3u l=0.3u ng=2  ; 100 uA at tt
xout6 vbn vbn VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=2  ; 2.5 sink units

* POWER-DOWN CLAMPS
* Small switches, because they only hold the three gate lines at their off
* rails and carry no current once there.
xclampp vbp pdb VDD VDD sg13_lv_pmos w=1u l=0.13u
xclampc vbc PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclampn vbn PD VSS VSS sg13_lv_nmos w=1u l=0.13u

* STATIC START-UP
* Conducts only while VBP - VBC exceeds one threshold, which holds with the core
* off (VDD across it) and never with the core on (-0.28 to -0.11 V over the corners).
xstart1 vbp vbp nstart VSS sg13_lv_nmos w=0.5u l=0.13u
xstart2 nstart pdb vbc VSS sg13_lv_nmos w=0.5u l=0.13u

* WAKE KICK
* KICK is precharged high in power-down and discharged once VBN passes the
* detector threshold, so it fires once after each release and then holds no
* current. It does not fire on a supply ramp, which the static start-up covers.
xkickpre kick pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xkickdet kick vbn VSS VSS sg13_lv_nmos w=1u l=0.3u  ; lower threshold than 0.13 um, trips below final VBN
xkicksw vbp pdb nkick VSS sg13_lv_nmos w=0.6u l=0.13u
xkickcore nkick kick VSS VSS sg13_lv_nmos w=0.6u l=0.13u  ; pulls VBP down to start the core
xkickinvp kickb kick VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xkickinvn kickb kick VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinjsw ninj PD VDD VDD sg13_lv_pmos w=1u l=0.13u
xinj vbn kickb ninj VDD sg13_lv_pmos w=1u l=0.13u  ; charges the sink gate line directly

* SLICE CURRENT SINKS
* 40 uA each at tt. The short PDB switch sits at the drain because the long sink
* leaks about 100 times more a square at ff, 85 C.
xswitch1 ISLICE1 pdb nsink1 VSS sg13_lv_nmos w=1u l=0.13u
xsink1 nsink1 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u  ; W/L 2 at L 0.5 um, 5.5 mV sigma Vt, gate line under 0.2 pF
xswitch2 ISLICE2 pdb nsink2 VSS sg13_lv_nmos w=1u l=0.13u
xsink2 nsink2 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch3 ISLICE3 pdb nsink3 VSS sg13_lv_nmos w=1u l=0.13u
xsink3 nsink3 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch4 ISLICE4 pdb nsink4 VSS sg13_lv_nmos w=1u l=0.13u
xsink4 nsink4 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch5 ISLICE5 pdb nsink5 VSS sg13_lv_nmos w=1u l=0.13u
xsink5 nsink5 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch6 ISLICE6 pdb nsink6 VSS sg13_lv_nmos w=1u l=0.13u
xsink6 nsink6 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch7 ISLICE7 pdb nsink7 VSS sg13_lv_nmos w=1u l=0.13u
xsink7 nsink7 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch8 ISLICE8 pdb nsink8 VSS sg13_lv_nmos w=1u l=0.13u
xsink8 nsink8 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch9 ISLICE9 pdb nsink9 VSS sg13_lv_nmos w=1u l=0.13u
xsink9 nsink9 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch10 ISLICE10 pdb nsink10 VSS sg13_lv_nmos w=1u l=0.13u
xsink10 nsink10 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch11 ISLICE11 pdb nsink11 VSS sg13_lv_nmos w=1u l=0.13u
xsink11 nsink11 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch12 ISLICE12 pdb nsink12 VSS sg13_lv_nmos w=1u l=0.13u
xsink12 nsink12 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch13 ISLICE13 pdb nsink13 VSS sg13_lv_nmos w=1u l=0.13u
xsink13 nsink13 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch14 ISLICE14 pdb nsink14 VSS sg13_lv_nmos w=1u l=0.13u
xsink14 nsink14 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch15 ISLICE15 pdb nsink15 VSS sg13_lv_nmos w=1u l=0.13u
xsink15 nsink15 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch16 ISLICE16 pdb nsink16 VSS sg13_lv_nmos w=1u l=0.13u
xsink16 nsink16 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch17 ISLICE17 pdb nsink17 VSS sg13_lv_nmos w=1u l=0.13u
xsink17 nsink17 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch18 ISLICE18 pdb nsink18 VSS sg13_lv_nmos w=1u l=0.13u
xsink18 nsink18 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch19 ISLICE19 pdb nsink19 VSS sg13_lv_nmos w=1u l=0.13u
xsink19 nsink19 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch20 ISLICE20 pdb nsink20 VSS sg13_lv_nmos w=1u l=0.13u
xsink20 nsink20 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch21 ISLICE21 pdb nsink21 VSS sg13_lv_nmos w=1u l=0.13u
xsink21 nsink21 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch22 ISLICE22 pdb nsink22 VSS sg13_lv_nmos w=1u l=0.13u
xsink22 nsink22 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch23 ISLICE23 pdb nsink23 VSS sg13_lv_nmos w=1u l=0.13u
xsink23 nsink23 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch24 ISLICE24 pdb nsink24 VSS sg13_lv_nmos w=1u l=0.13u
xsink24 nsink24 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch25 ISLICE25 pdb nsink25 VSS sg13_lv_nmos w=1u l=0.13u
xsink25 nsink25 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch26 ISLICE26 pdb nsink26 VSS sg13_lv_nmos w=1u l=0.13u
xsink26 nsink26 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch27 ISLICE27 pdb nsink27 VSS sg13_lv_nmos w=1u l=0.13u
xsink27 nsink27 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch28 ISLICE28 pdb nsink28 VSS sg13_lv_nmos w=1u l=0.13u
xsink28 nsink28 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch29 ISLICE29 pdb nsink29 VSS sg13_lv_nmos w=1u l=0.13u
xsink29 nsink29 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch30 ISLICE30 pdb nsink30 VSS sg13_lv_nmos w=1u l=0.13u
xsink30 nsink30 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
xswitch31 ISLICE31 pdb nsink31 VSS sg13_lv_nmos w=1u l=0.13u
xsink31 nsink31 vbn VSS VSS sg13_lv_nmos w=1u l=0.5u
.ends bias

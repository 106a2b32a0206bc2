.subckt ladder_segment PLO PHI NLO NHI SUB
* 20 um x 1 um rppd, about 16.5 ohm at typical (260 ohm/sq plus heads), to
* keep the tap motion that the pairs' gates drive into the ladder small. The
* sine run still shows +/-20 mV at mid-scale, in proportion to the slope.
xrp PLO PHI SUB rppd w=20u l=1u b=0
xrn NLO NHI SUB rppd w=20u l=1u b=0
.ends ladder_segment

* One segment of each reference ladder. Ladder P runs up from REFL at PLO,
* ladder N is its mirror image, so both carry the same current.
.subckt ladder_segment PLO PHI NLO NHI SUB
* 20 um x 1 um rppd, about 16.5 ohm at typical (260 ohm/sq plus heads), so the
* tap motion under a full-scale 96.875 MHz input stays near 0.5 LSB
xrp PLO PHI SUB rppd w=20u l=1u b=0
xrn NLO NHI SUB rppd w=20u l=1u b=0
.ends ladder_segment

.subckt slice INP INN PLO PHI NLO NHI CLK CLKB ISLICE PD PDB OUT VDD VSS
* REFP is tap k of ladder P (PHI) and REFN tap 32-k of ladder N (NLO).
xseg PLO PHI NLO NHI VSS ladder_segment
xcmp INP INN PHI NLO CLK CLKB ISLICE PD PDB OUT VDD VSS comparator
.ends slice

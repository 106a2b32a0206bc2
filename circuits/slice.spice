* Slice k: comparator k with one segment of each ladder. The P segment runs
* from tap k-1 (PLO) to tap k (PHI), and REFP is tap k. The N segment runs
* from tap 32-k (NLO) to tap 33-k (NHI), and REFN is tap 32-k.
.subckt slice INP INN PLO PHI NLO NHI CLK CLKB ISLICE PD PDB OUT VDD VSS
xseg PLO PHI NLO NHI VSS ladder_segment
xcmp INP INN PHI NLO CLK CLKB ISLICE PD PDB OUT VDD VSS comparator
.ends slice

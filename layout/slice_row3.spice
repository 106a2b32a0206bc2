* Three slices in a row, wired as the bank wires its neighbours
.subckt slice_row3 INP INN PLO PHI NLO NHI CLK CLKB ISLICE1 ISLICE2 ISLICE3 PD PDB OUT1 OUT2 OUT3 VDD VSS
x1 INP INN PLO p1 n1 NHI CLK CLKB ISLICE1 PD PDB OUT1 VDD VSS slice
x2 INP INN p1 p2 n2 n1 CLK CLKB ISLICE2 PD PDB OUT2 VDD VSS slice
x3 INP INN p2 PHI NLO n2 CLK CLKB ISLICE3 PD PDB OUT3 VDD VSS slice
.ends slice_row3

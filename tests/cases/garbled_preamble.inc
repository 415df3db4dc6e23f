* PRBS7 seed 2, 64 symbols, Gray-mapped levels 0..3, after a preamble of 6O symbols of levels 1 and 2, period 2e-10 s, edge 2e-11 s, start 3e-06 s
vsym sym 0 pwl(
+ 0 1
+ 1.28e-08 1
+ )

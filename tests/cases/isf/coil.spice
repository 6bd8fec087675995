* Tank coil of the tests: Q = 11 at 4 GHz and 27 C
.subckt coil outp outn vss
Rlossp outp tapp 1.1424 tc1=0.004
Lhalfp tapp center 0.5n
Lhalfn center tapn 0.5n
Rlossn tapn outn 1.1424 tc1=0.004
Cshuntp outp vss 20f
Cshuntn outn vss 20f
.ends coil

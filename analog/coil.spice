* Tank coil
.subckt coil outp outn vss

* Split the loss so the model stays symmetric. 1.142 ohm a side gives Q = 11 at 4 GHz and 27 C.
Rlossp outp tapp 1.1424 tc1=0.004
Lhalfp tapp center 0.5n
Lhalfn center tapn 0.5n
Rlossn tapn outn 1.1424 tc1=0.004

* winding capacitance to substrate
Cshuntp outp vss 20f
Cshuntn outn vss 20f
.ends coil

* vco: the 7.5 GHz LC oscillator, the level above vco_core, bank and coil.
* Included by decks (never listed as a cell) so that the drawn bank's layout is seen.
.subckt vco vtp vtn band0 band1 band2 vbp vbn ibn_vco en outp outn vdd vss
Xcore outp outn ibn_vco en vdd vss vco_core
Xbank outp outn vtp vtn band0 band1 band2 vbp vbn vdd vss bank
* Coil centre tap on vdd: the tank nodes sit at vdd and swing about it.
Xcoil outp outn vdd vdd vss coil
* estimated wire load: the tank nodes run about 100 um among coil, bank, pair and
* the two loads (0.1 fF/um on upper metal).
Cw_outp outp vss 10f
Cw_outn outn vss 10f
.ends vco

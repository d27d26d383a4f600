* LC DCO core: gm pair, coarse bank and fine bank on one tank node pair
.subckt dco_core tp tn vdd vss ibias en c0 c1 c2 c3 c4 c5 c6 c7 c8 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
xpair   tp tn vdd vss ibias en dco_pair
xcoarse tp tn vss c0 c1 c2 c3 c4 c5 c6 c7 c8 coarse_bank
xfine   tp tn vss f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 fine_bank
.ends dco_core

* Fine capacitor bank of the LC DCO, sixteen equal units behind a MIM divider

* One fine unit. Its bias poly puts about 3.5 fF on the switch node, which
* shrinks the step but also steadies it over the corners, since the poly moves
* far less than the switch junction. A single switch finger wins back the step.
.subckt fine_cell tp tn xp xn vss f
xcapp xp ap sky130_fd_pr__cap_mim_m3_1 w=1.42 l=1.42 $ about 5 fF, a little larger than the coarse unit; 1.45 gave a 0.51 MHz step at ss_cold
xcapn xn an sky130_fd_pr__cap_mim_m3_1 w=1.42 l=1.42 $ as xcapp
xswp ap f vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.435 pd=2.29 ps=3.435 $ one 2 um finger, about 2.4 fF of step at the inner node; its loss is diluted by the divider
xswn an f vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.435 pd=2.29 ps=3.435 $ as xswp
xuppp ap tp  vss sky130_fd_pr__res_high_po_0p35 l=100 $ about 100 k, long since an on unit puts it across the tank
xlowp ap vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ equal to xuppp for vdd/2
xuppn an tn  vss sky130_fd_pr__res_high_po_0p35 l=100 $ as xuppp
xlown an vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ as xlowp
.ends fine_cell

.subckt fine_bank tp tn vss f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15

* divider
* A unit seen through the divider moves the tank by the square of its ratio,
* about a quarter here. We build the shunt from bank units and the coupling
* capacitor as one plate, so at the high-capacitance corner the ratio falls
* while the unit step rises, and the two partly cancel.
xcoupp tp xp sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 $ about 1.1 pF, for a ratio near 0.47 into the inner node
xcoupn tn xn sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 $ as xcoupp
xshuntp xp vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 m=212 mult=212 $ about 1.1 pF, keeps the 16 units within 4 % of the inner node
xshuntn xn vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 m=212 mult=212 $ as xshuntp
xinnerp xp tp vss sky130_fd_pr__res_high_po_0p35 l=50 $ about 51 k, carries vdd to the inner node; its plate is lost in the shunt
xinnern xn tn vss sky130_fd_pr__res_high_po_0p35 l=50 $ as xinnerp

* units
xunit0  tp tn xp xn vss f0  fine_cell
xunit1  tp tn xp xn vss f1  fine_cell
xunit2  tp tn xp xn vss f2  fine_cell
xunit3  tp tn xp xn vss f3  fine_cell
xunit4  tp tn xp xn vss f4  fine_cell
xunit5  tp tn xp xn vss f5  fine_cell
xunit6  tp tn xp xn vss f6  fine_cell
xunit7  tp tn xp xn vss f7  fine_cell
xunit8  tp tn xp xn vss f8  fine_cell
xunit9  tp tn xp xn vss f9  fine_cell
xunit10 tp tn xp xn vss f10 fine_cell
xunit11 tp tn xp xn vss f11 fine_cell
xunit12 tp tn xp xn vss f12 fine_cell
xunit13 tp tn xp xn vss f13 fine_cell
xunit14 tp tn xp xn vss f14 fine_cell
xunit15 tp tn xp xn vss f15 fine_cell

.ends fine_bank

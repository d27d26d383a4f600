* Fine capacitor bank of the LC DCO, sixteen equal units behind a MIM divider

* One fine unit
* Each bias leg is a single device of the 320 per square poly. The kit's
* model puts half of a leg's poly capacitance on each terminal with no
* resistance in between, so the switch node carries it whatever the sheet
* resistance. It grows at the high-capacitance corners, which trims the
* step where it would otherwise be largest.
.subckt fine_cell tp tn xp xn vss f
xcapp xp ap sky130_fd_pr__cap_mim_m3_1 w=1.52 l=1.52 $ about 5.7 fF. The legs load the switch node with about 14 fF, so the unit is larger than the bare step would need
xcapn xn an sky130_fd_pr__cap_mim_m3_1 w=1.52 l=1.52 $ as xcapp
xswp ap f vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one 4 um finger, about 3 fF of step at the inner node. At 2 um its on-resistance made the ss_cold step about 2 % larger than the ss_hot one. Junctions as drawn
xswn an f vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xswp
xupp ap tp vss sky130_fd_pr__res_high_po_0p35 l=95.49 $ one six-finger snake, about 107 k. All sixteen upper legs load the tank, together about 6.7 k against its 200 ohm a side
xlowp ap vss vss sky130_fd_pr__res_high_po_0p35 l=95.49 $ equal to the upper leg for vdd/2
xupn an tn vss sky130_fd_pr__res_high_po_0p35 l=95.49 $ as xupp
xlown an vss vss sky130_fd_pr__res_high_po_0p35 l=95.49 $ as xlowp
.ends fine_cell

.subckt fine_bank tp tn vss f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15

* divider
* A unit seen through the divider moves the tank by the square of its ratio,
* about a fifth here. We build the shunt from bank units and the coupling
* capacitor as one plate, so at the high-capacitance corner the ratio falls
* while the unit step rises, and the two partly cancel.
xcoupp tp xp sky130_fd_pr__cap_mim_m3_1 w=22.53 l=22.53 $ about 1.03 pF, trimmed with the drawn wiring so the largest step stays under 0.48 MHz at ss_cold and band overlap over 0.6 MHz at ss_hot
xcoupn tn xn sky130_fd_pr__cap_mim_m3_1 w=22.53 l=22.53 $ as xcoupp
xshuntp xp vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 m=212 mult=212 $ about 1.1 pF, keeps the 16 units within 4 % of the inner node
xshuntn xn vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 m=212 mult=212 $ as xshuntp
xinnerp xp tp vss sky130_fd_pr__res_high_po_0p35 l=48.23 $ about 55 k, one four-finger snake, carries vdd to the inner node; its plate is lost in the shunt
xinnern xn tn vss sky130_fd_pr__res_high_po_0p35 l=48.23 $ as xinnerp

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

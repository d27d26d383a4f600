* Fine capacitor bank of the LC DCO, sixteen equal units behind a MIM divider

* One fine unit
* Each bias leg is two 12.5 um segments of the 2 k per square poly, about
* 170 k. The switch node sees part of a leg's poly capacitance through its
* resistance, more of it as the sheet resistance falls, which would shrink
* the step at ff_cold. This poly needs a quarter of the length that the
* 320 per square poly would, so that part stays small.
.subckt fine_cell tp tn xp xn vss f
xcapp xp ap sky130_fd_pr__cap_mim_m3_1 w=1.28 l=1.28 $ about 4.1 fF, for a largest step under 0.48 MHz at ss_cold with the 22.53 um coupling capacitor
xcapn xn an sky130_fd_pr__cap_mim_m3_1 w=1.28 l=1.28 $ as xcapp
xswp ap f vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one 4 um finger, about 3 fF of step at the inner node. At 2 um its on-resistance made the ss_cold step about 2 % larger than the ss_hot one. Junctions as drawn
xswn an f vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xswp
xupp1 ap jupp vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5 $ long, since an on unit puts the leg across the tank
xupp2 jupp tp vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5 $ as xupp1
xlowp1 ap jlowp vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5 $ equal to the upper leg for vdd/2
xlowp2 jlowp vss vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5 $ as xlowp1
xupn1 an jupn vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5 $ as xupp1
xupn2 jupn tn vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5 $ as xupp1
xlown1 an jlown vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5 $ as xlowp1
xlown2 jlown vss vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5 $ as xlowp1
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

* Fine capacitor bank of the LC DCO, sixteen equal units behind a MIM divider

* Bias leg of a fine unit, about 100 k in the two 8.75 um segments that are
* drawn. The switch node sees the leg's poly capacitance through its
* resistance, and less of it as the sheet resistance rises. We draw the leg
* in the 2 k per square poly, whose short body holds the step's spread over
* the corners near that of the lumped switch.
.subckt fine_leg a b vss
xseg1 a  n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
xseg2 n1 b  vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5
cn1 n1 vss 0.7f $ wire, the joint's jumper as extracted
.ends fine_leg

* One fine unit
.subckt fine_cell tp tn xp xn vss f
xcapp xp ap sky130_fd_pr__cap_mim_m3_1 w=1.28 l=1.28 $ about 5 fF, a little larger than the coarse unit
xcapn xn an sky130_fd_pr__cap_mim_m3_1 w=1.28 l=1.28 $ as xcapp
xswp ap f vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one 4 um finger, about 2.4 fF of step at the inner node; its loss is diluted by the divider. Junctions as drawn
xswn an f vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xswp
xuppp ap tp  vss fine_leg $ long, since an on unit puts it across the tank
xlowp ap vss vss fine_leg $ equal to xuppp for vdd/2
xuppn an tn  vss fine_leg $ as xuppp
xlown an vss vss fine_leg $ as xlowp
cwirep ap vss 1.95f $ wire, extracted
cwiren an vss 1.95f $ wire, as cwirep
ctankp ap tp 0.16f $ wire, extracted, the tank line passing under the switch node
ctankn an tn 0.16f $ wire, as ctankp
cplatep ap xp 0.55f $ wire, extracted, the unit plate's fringe to the inner-node strips
cplaten an xn 0.55f $ wire, as cplatep
.ends fine_cell

.subckt fine_bank tp tn vss f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15

* divider
* A unit seen through the divider moves the tank by the square of its ratio,
* about a fifth here. We build the shunt from bank units and the coupling
* capacitor as one plate, so at the high-capacitance corner the ratio falls
* while the unit step rises, and the two partly cancel.
xcoupp tp xp sky130_fd_pr__cap_mim_m3_1 w=22.55 l=22.55 $ about 1.04 pF, for a largest step of 0.478 MHz at ss_hot with the drawn wiring below (23.3 gave 0.507 MHz)
xcoupn tn xn sky130_fd_pr__cap_mim_m3_1 w=22.55 l=22.55 $ as xcoupp
xshuntp xp vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 m=212 mult=212 $ about 1.1 pF, keeps the 16 units within 4 % of the inner node
xshuntn xn vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 m=212 mult=212 $ as xshuntp
xinnerp xp tp vss sky130_fd_pr__res_high_po_0p35 l=50 $ about 51 k, carries vdd to the inner node; its plate is lost in the shunt
xinnern xn tn vss sky130_fd_pr__res_high_po_0p35 l=50 $ as xinnerp
cxp xp vss 160f $ wire, extracted, mostly the shunt plates' fringe and the inner-node strips
cxn xn vss 160f $ wire, as cxp
cxtp tp xp 54f $ wire, extracted, beside the coupling capacitor
cxtn tn xn 54f $ wire, as cxtp
ctp tp vss 57f $ wire, extracted, the tank lines over the tiles
ctn tn vss 57f $ wire, as ctp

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

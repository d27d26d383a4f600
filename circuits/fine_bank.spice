* Fine capacitor bank of the LC DCO, sixteen equal units behind a MIM divider

* Bias leg of a fine unit, about 100 k in the eight 12.5 um segments that
* are drawn. Written whole, the model would lump half the body's capacitance
* on the switch node, about four times what the drawn leg puts there. Note
* that the switch node sees the rest of the leg through its resistance, so
* the step falls with the poly's sheet resistance, most at ff_cold.
.subckt fine_leg a b vss
xseg1 a  n1 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xseg2 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xseg3 n2 n3 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xseg4 n3 n4 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xseg5 n4 n5 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xseg6 n5 n6 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xseg7 n6 n7 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xseg8 n7 b  vss sky130_fd_pr__res_high_po_0p35 l=12.5
cn1 n1 vss 0.7f $ wire, each joint's jumper as extracted
cn2 n2 vss 0.7f $ wire
cn3 n3 vss 0.7f $ wire
cn4 n4 vss 0.7f $ wire
cn5 n5 vss 0.7f $ wire
cn6 n6 vss 0.7f $ wire
cn7 n7 vss 0.7f $ wire
cj13 n1 n3 0.3f $ wire, jumpers side by side
cj24 n2 n4 0.3f $ wire
cj35 n3 n5 0.3f $ wire
cj46 n4 n6 0.3f $ wire
cj57 n5 n7 0.3f $ wire
cja a n2 0.32f $ wire
cjb b n6 0.3f $ wire
.ends fine_leg

* One fine unit
.subckt fine_cell tp tn xp xn vss f
xcapp xp ap sky130_fd_pr__cap_mim_m3_1 w=1.42 l=1.42 $ about 5 fF, a little larger than the coarse unit
xcapn xn an sky130_fd_pr__cap_mim_m3_1 w=1.42 l=1.42 $ as xcapp
xswp ap f vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one 2 um finger, about 2.4 fF of step at the inner node; its loss is diluted by the divider. Junctions as drawn
xswn an f vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xswp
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
xcoupp tp xp sky130_fd_pr__cap_mim_m3_1 w=22.66 l=22.66 $ about 1.04 pF, for a largest step of 0.478 MHz at ss_hot with the drawn wiring below (23.3 gave 0.507 MHz)
xcoupn tn xn sky130_fd_pr__cap_mim_m3_1 w=22.66 l=22.66 $ as xcoupp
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

* Binary coarse capacitor bank of the LC DCO, nine bits

* One bit, a tiled array of units. Each side is a unit MIM from the tank to a
* grounded switch. An off switch node idles at vdd/2 from its own divider off
* the tank, which keeps the off switch under 1.95 V gate to drain with the tank
* swinging around vdd. A line shared by all cells would sag as bits turn on.
.subckt coarse_cell tp tn vss c units=2 side=1.26 trim=1.26 fingers=3 lift=0.01f sink=0.01f

* unit MIMs
* The kit model uses mult only in its mismatch term, so m= carries the count.
xcapp tp ap sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m={units-1} mult={units-1} $ 4.0 fF a unit, which with the drawn unit's 0.6 fF from tank to plate gives the bank about 1316 fF of range, so the LSB stays under 7 fine units at ss_hot
xcapn tn an sky130_fd_pr__cap_mim_m3_1 w={side} l={side} m={units-1} mult={units-1} $ as xcapp
xtrimp tp ap sky130_fd_pr__cap_mim_m3_1 w={trim} l={trim} $ the bit's trim unit, sized in the bank below
xtrimn tn an sky130_fd_pr__cap_mim_m3_1 w={trim} l={trim} $ as xtrimp

* switches to ground
* Every bit but bit 5 drops one 2 um finger from its two a unit. The divider's
* poly adds the same plate capacitance to each bit whatever its size, which
* would leave each carry short by a fixed amount, and the missing finger takes
* it back out. Bit 5 keeps its finger, as its trim MIM would otherwise fall
* under the kit's 1 um minimum.
xswp ap c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m={fingers} ad=0.33 as=0.62 pd=2.33 ps=4.62 $ two 2 um fingers a unit on a shared drain, as drawn, which with the drawn node's 1.3 fF of wiring keeps the off state near 1130 fF a side and the on unit's Q at 48 (ss, 125 C)
xswn an c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m={fingers} ad=0.33 as=0.62 pd=2.33 ps=4.62 $ as xswp

* estimated wire loads
* The drawn bit couples to the plates of its neighbours, which lifts its step
* as if from the tank, and its own lines load the plate. The trim unit takes
* out what these add to the drawn bit, so the schematic carries them too.
cliftp tp ap {lift} $ wire
cliftn tn an {lift} $ wire
csinkp ap vss {sink} $ wire
csinkn an vss {sink} $ wire

* off-state bias
xuppp ap tp  vss sky130_fd_pr__res_high_po_0p35 l=20 $ about 21 k, as short as the 0.8 mA of the nine dividers allows, for a plate near one finger's off capacitance
xlowp ap vss vss sky130_fd_pr__res_high_po_0p35 l=20 $ equal to xuppp for vdd/2
xuppn an tn  vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xuppp
xlown an vss vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xlowp

.ends coarse_cell

* The least significant bit, its trim unit alone
.subckt coarse_lsb tp tn vss c trim=1.26 sink=0.01f
csinkp ap vss {sink} $ wire
csinkn an vss {sink} $ wire
xtrimp tp ap sky130_fd_pr__cap_mim_m3_1 w={trim} l={trim} $ as in coarse_cell
xtrimn tn an sky130_fd_pr__cap_mim_m3_1 w={trim} l={trim} $ as xtrimp
xswp ap c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the one finger of the dropped pair
xswn an c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xswp
xuppp ap tp  vss sky130_fd_pr__res_high_po_0p35 l=20 $ as in coarse_cell
xlowp ap vss vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xuppp
xuppn an tn  vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xuppp
xlown an vss vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xuppp
.ends coarse_lsb

.subckt coarse_bank tp tn vss c0 c1 c2 c3 c4 c5 c6 c7 c8

* bits
* Each trim unit's side is set so that every bit's step is its binary share
* in the drawn bank at ss_hot, where the bits differ in their own wiring.
* Bits 1 to 6 take larger units, since the grounded lines beside the small
* bits' plate lines and the drops of bits 5 and 6 across the small bits'
* dividers load their plates. The wire loads were set for the earlier trims
* and have not been estimated again for these sizes.
xbit0 tp tn vss c0 coarse_lsb trim=1.47 sink=1.56f
xbit1 tp tn vss c1 coarse_cell units=2 side=1.45 trim=1.37 fingers=3 lift=0.21f
xbit2 tp tn vss c2 coarse_cell units=4 side=1.37 trim=1.33 fingers=7 lift=0.60f
xbit3 tp tn vss c3 coarse_cell units=8 side=1.34 trim=1.25 fingers=15 lift=1.26f
xbit4 tp tn vss c4 coarse_cell units=16 side=1.29 trim=1.44 fingers=31 sink=1.92f
xbit5 tp tn vss c5 coarse_cell units=32 side=1.28 trim=1.17 fingers=64 lift=2.04f
xbit6 tp tn vss c6 coarse_cell units=64 side=1.27 trim=1.01 fingers=127 lift=1.03f
xbit7 tp tn vss c7 coarse_cell units=128 trim=1.43 fingers=255
xbit8 tp tn vss c8 coarse_cell units=256 trim=1.09 fingers=511

.ends coarse_bank

* Cross-coupled nMOS pair of the LC DCO with its tail mirror

.subckt dco_pair tp tn vdd vss ibias en

* enable inverter
xenp  enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static logic, any small size
xenn  enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, any small size
cenb  enb vss 1f $ wire

* bias diode and tail
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one unit of the 1:30 mirror, long for matching
xtail  tail  tgate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 m=30 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ thirty units, 3.4 mA at tt from the bias block's 115 uA
xoff   ibias enb   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the bias input and, through the filter, pulls the tail gate low
cbias  ibias vss 5f $ wire

* mirror gate filter
* The tail multiplies the noise current of the bias block and the diode by 30.
* A 3 MHz pole keeps that noise off the tail above the loop bandwidth, and its
* 50 ns settle is short against the 32 reference cycles that the sequencer
* waits after enabling the DCO.
xrtg   ibias tgate vss sky130_fd_pr__res_high_po_0p35 l=50 $ about 51 k
xctg   tgate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
ctg    tgate vss 2f $ wire
ctail  tail  vss 10f $ wire

* cross-coupled pair
xpp tp tn tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 $ wide for gm/Id near 9, about 15 mS at 1.7 mA (13 mS at ss_hot)
xpn tn tp tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 $ matches xpp
.ends dco_pair

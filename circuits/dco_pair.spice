* Cross-coupled nMOS pair of the LC DCO with its tail mirror

.subckt dco_pair tp tn vdd vss ibias en

* enable inverter
xenp  enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static logic, any small size
xenn  enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, any small size
cenb  enb vss 1f $ wire

* bias diode and tail
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one unit of the 1:30 mirror, long for matching
xtail  tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 m=30 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ thirty units, 3 mA
xoff   ibias enb   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the 100 uA input and holds the tail gate low
cbias  ibias vss 5f $ wire
ctail  tail  vss 10f $ wire

* cross-coupled pair
xpp tp tn tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 $ wide for gm/Id near 9, about 13.5 mS at 1.5 mA (12 mS at ss_hot)
xpn tn tp tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 $ matches xpp
.ends dco_pair

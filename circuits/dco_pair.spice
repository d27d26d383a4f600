* Cross-coupled nMOS pair of the LC DCO with its tail mirror

.subckt dco_pair tp tn vdd vss ibias en

* enable inverter
xenp  enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static logic, any small size
xenn  enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, any small size

* bias diode and tail
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one unit of the 1:30 mirror, long for matching
xtail  tail  tgate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 m=30 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ thirty units, 3.4 mA at tt from the bias block's 115 uA
xoff   ibias enb   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the bias input and, through the filter, pulls the tail gate low

* mirror gate filter
* The tail multiplies the noise current of the bias block and the diode by 30.
* With the tail's own 1.8 pF of gate beside xctg the pole sits near 1.1 MHz,
* which keeps that noise off the tail above the loop bandwidth.
xrtg   ibias tgate vss sky130_fd_pr__res_high_po_0p35 l=50 $ about 51 k
xctg   tgate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

* start-up bypass of the filter
* Through the filter alone the tail takes 400 to 600 ns from enable to come
* within 10 % of its current. For about 85 ns after enable a switch holds the
* tail gate on the diode. It opens over about 10 ns, so that the switches'
* channel charge drains to the diode's side and not onto the tail gate.
xdlp   armed en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ recharges the delay while disabled
xdln   timing en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starts the delay at enable
xdlr   armed timing vss sky130_fd_pr__res_high_po_0p35 l=120 $ about 120 k, with xdlc 0.69 RC near 85 ns
xdlc   armed vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
xexp   expired armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static logic, any small size
xexn   expired armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, any small size
xbyp1  bystack enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR of enb and expired, any small size
xbyp2  bypass expired bystack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xbyp1
xbyn1  bypass enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xbyp1
xbyn2  bypass expired vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so xswn opens over some nanoseconds
xbip   bypass_n bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so xswp opens over about 10 ns
xbin   bypass_n bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, any small size
xswn   ibias bypass tgate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ carries the tail gate's charge while it is low
xswp   ibias bypass_n tgate vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 $ low threshold and wide, since at ss_cold xswn barely conducts near 0.9 V; about 1.5 k on there

* cross-coupled pair
xpp tp tn tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 $ wide for gm/Id near 9, about 15 mS at 1.7 mA (13 mS at ss_hot)
xpn tn tp tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 $ matches xpp
.ends dco_pair

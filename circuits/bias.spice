* Bias: DCO tail and buffer currents from two references blended

* A current from one kit resistor cannot be held over the resistor's own
* spread (about 14 % each way for this poly), so we hold it over temperature
* and process and size the DCO for the resistor's spread. Two cores of the
* field's standard kinds move the opposite ways:
*  - a constant-gm core (beta multiplier), whose current follows
*    1/(mu*R^2), rising hot as mobility falls and falling cold;
*  - a threshold-referenced core, one nMOS gate-source voltage over a
*    resistor, Vgs/R, falling hot as the threshold falls and rising cold.
* The constant-gm core alone gave the DCO 2.9 mA of tail at tt, 3.2 at ss_hot
* and 1.9 at ss_cold, where the oscillation at the bottom band died. The DCO
* hot needs the more current, since its pair and bank switches are weakest
* there: at ss_hot a tail of 3.2 mA barely holds coarse 511, and at ss_cold
* 2.1 mA holds it. So the DCO output is mostly constant-gm with a fifth from
* the threshold-referenced core, which lifts the cold end: 3.4 mA of tail at
* tt, 3.6 at ss_hot, 3.4 at ff_cold and 2.4 at ss_cold. The buffer output is
* mostly threshold-referenced, since its CML loads are the same poly as the
* reference resistors, so its swing I*R follows the threshold and not the
* resistor, and its current stays within 0.9 to 1.15 times tt over the four
* corners. With en low both gate lines go to vdd and every output stops.
.subckt bias en vdd vss ibias_dco ibias_buf

* enable inverter
xenp  enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static logic, any small size
xenn  enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, any small size
cenb  enb vss 1f $ wire

* constant-gm core
xmp1  ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one unit, 25 uA at 0.3 V overdrive; long for mirror accuracy
xmp2  pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one unit, matches xmp1
xmn1  ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the gm that the loop holds at 1/R scale
xmn2  pgate ngate nsource vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four times xmn1, the ratio K of the multiplier
xres  nsource vss vss sky130_fd_pr__res_high_po_0p35 l=4.5 $ about 5.1 k, sets 25 uA a branch with K = 4
cng   ngate vss 2f $ wire
cpg   pgate vss 3f $ wire
cns   nsource vss 1f $ wire
xcpg  vdd pgate sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF, a 20 MHz pole on the supply noise that reaches the outputs

* constant-gm start-up
xsup  start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, under 1 uA of standing current
xsdn  start ngate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ overpowers xsup once ngate passes a threshold
xsdis start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the kick off while disabled
xkick pgate start vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls about 100 uA from pgate, so the core leaves the zero state and nears its current within 40 ns at ss_hot
cst   start vss 1f $ wire

* threshold-referenced core
* xvm1's gate-source voltage stands across xvr; xvm2 closes the loop and
* carries that current up into the diode xvp2. The pMOS are low-threshold, since
* a standard pMOS needs 1.3 V at this current and the branch must fit in 1.71 V
* above xvr's 0.6 V.
xvm1  vy vx vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=6.96 pd=42.9 ps=51.5 $ wide, so its gate-source voltage sits near the threshold at 25 uA
xvm2  vp vy vx vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 $ wide, keeps its drain-source drop under the headroom at ss_cold
xvr   vx vss vss sky130_fd_pr__res_high_po_0p35 l=24 $ about 22 k, Vgs/R near 28 uA at tt
xvp2  vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 $ the core's diode; low threshold for headroom
xvp1  vy vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 $ matches xvp2, feeds xvm1
cvy   vy vss 2f $ wire
cvx   vx vss 2f $ wire
cvp   vp vss 3f $ wire
xcvp  vdd vp sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF, as xcpg

* threshold-referenced start-up
* vy is held low while disabled, so at enable xvkick pulls the diode on until
* vy rises, which it does only once current flows.
xvsup  vstart enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, under 1 uA of standing current
xvsdn  vstart vy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ overpowers xvsup once vy passes a threshold; vy sits near 1.4 V in operation
xvsdis vstart enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the kick off while disabled
xvkick vp vstart vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls a few uA from vp
cvst   vstart vss 1f $ wire

* disable
xoffp pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds the pMOS gates at vdd
xoffn ngate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the nMOS gates at vss
xvoffp vp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xoffp
xvoffn vy enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xoffn, and arms the start-up

* DCO output, about 120 uA at tt
xodg  ibias_dco pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ four constant-gm units, 99 uA at tt (67 at ss_cold, 113 at ss_hot)
xodv  ibias_dco vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=2 ad=2.03 as=4.06 pd=16.3 ps=32.6 $ threshold-referenced part, 18 to 28 uA over the corners

* buffer output, about 110 uA at tt
xobg  ibias_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=1 nf=3 ad=1.6 as=2.13 pd=12.7 ps=16.9 $ 1.4 constant-gm units, 34 uA at tt
xobv  ibias_buf vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=8 ad=6.96 as=7.83 pd=55.7 ps=62.7 $ threshold-referenced part, 77 uA at tt

.ends bias

* Bias: constant-gm reference with two 100 uA pMOS outputs

* The core is a beta multiplier, so its current follows 1/(mu*R^2) and the gm
* of the devices it feeds stays roughly fixed over process and temperature. A
* weak pull-up starts the loop from the zero-current state and lets go once
* the nMOS gate line rises. With en low the pMOS gate line goes to vdd and both
* outputs stop.
.subckt bias en vdd vss ibias_dco ibias_buf

* enable inverter
xenp  enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static logic, any small size
xenn  enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static logic, any small size
cenb  enb vss 1f $ wire

* beta multiplier core
xmp1  ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one unit, 25 uA at 0.3 V overdrive; long for mirror accuracy
xmp2  pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one unit, matches xmp1
xmn1  ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the gm that the loop holds at 1/R scale
xmn2  pgate ngate nsource vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four times xmn1, the ratio K of the multiplier
xres  nsource vss vss sky130_fd_pr__res_high_po_0p35 l=4.5 $ about 5.1 k, sets 25 uA a branch with K = 4
cng   ngate vss 2f $ wire
cpg   pgate vss 3f $ wire
cns   nsource vss 1f $ wire

* gate line filter
xcpg  vdd pgate sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF, puts a 20 MHz pole on the supply noise that reaches the outputs

* start-up
xsup  start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, under 1 uA of standing current
xsdn  start ngate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ overpowers xsup once ngate passes a threshold
xsdis start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the kick off while disabled
xkick pgate start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls a few uA from pgate, enough to leave the zero state
cst   start vss 1f $ wire

* disable
xoffp pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds the pMOS gates at vdd
xoffn ngate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the nMOS gates at vss

* outputs, four units each
xod   ibias_dco pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ four xmp2 units for 100 uA
xob   ibias_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ four xmp2 units for 100 uA

.ends bias

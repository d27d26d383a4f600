* Tank clock to CMOS for the serializer and the divider

* Two resistor-loaded CML stages turn the tank swing into a steady 1 V swing,
* which is AC-coupled into a self-biased inverter and buffered up to ck_ser.
* ck_div taps the chain one stage before ck_ser. A slow loop filters ck_ser,
* compares it with mid-rail and trims the current into the first inverter's
* input, which holds the duty cycle near 50 % over corners and mismatch.
.subckt cml2cmos tp tn ibias vdd vss ck_ser ck_div

* bias mirror
xbd   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ takes the reference, about 110 uA at tt
xt1   tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.3 ps=22.9 $ four times xbd, about 0.45 mA at tt
xt2   tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=12 ad=3.48 as=4.06 pd=27.5 ps=32.1 $ six times xbd, about 0.66 mA at tt
cib   ibias vss 2f $ wire
ct1   tail1 vss 2f $ wire
ct2   tail2 vss 2f $ wire

* input stage
xinp  m1n tp tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ small to keep the tank load near 10 fF
xinn  m1p tn tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches xinp
xr1p  vdd m1p vss sky130_fd_pr__res_high_po_1p41 l=7.5 $ 2 k, gain near 3 with the pole above 6 GHz
xr1n  vdd m1n vss sky130_fd_pr__res_high_po_1p41 l=7.5 $ matches xr1p
cm1p  m1p vss 2f $ wire
cm1n  m1n vss 2f $ wire

* limiting stage
xlp   outn m1p tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gain of about 3 at the smallest tank swing
xln   outp m1n tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches xlp
xr2p  vdd outp vss sky130_fd_pr__res_high_po_1p41 l=7.5 $ 2 k, about 1 V swing; with 1.5 k the chain lost its gain at ss_cold and 3.6 GHz
xr2n  vdd outn vss sky130_fd_pr__res_high_po_1p41 l=7.5 $ matches xr2p
cop   outp vss 3f $ wire
con   outn vss 3f $ wire

* coupling
* We use high_po for xrfa, not xhigh_po. The xhigh_po model's voltage term turns
* its resistance negative at tens of volts, and with mismatch on ngspice can
* find an operating point through that branch with a0 near -26 V.
xcca  outn a0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, nine times the a1 gate
xrfa  a1 a0 vss sky130_fd_pr__res_high_po_0p35 l=20.6 $ 20 k self-bias, the trim current moves a1 by I times this
xccb  outp vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ about 11 fF, the load that xcca and a1 put on outn
ca0   a0 vss 1f $ wire

* inverter chain
xa1p a1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ takes a 1 V swing, idles at its trip point
xa1n a1 a0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold: with both thresholds standard the trip point leaves almost no overdrive at 1.71 V, -40 C
xa2p a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ fanout near 3
xa2n a2 a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fanout near 3, low threshold as xa1n
xa3p ck_ser a2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ drives about 65 fF, wide enough that rise and fall nearly match
xa3n ck_ser a2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ drives about 65 fF
xdp ck_div a2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ full swing into about 25 fF at 3.6 GHz, ss
xdn ck_div a2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.2 $ wider than half of xdp, keeps the low phase near half a cycle at ss
ca1   a1 vss 1f $ wire
ca2   a2 vss 2f $ wire

* duty-cycle loop
xrs1  ck_ser s1 vss sky130_fd_pr__res_high_po_0p35 l=20.6 $ 20 k into 40 fF, first of two poles near 150 MHz
xcs1  s1 vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ about 40 fF
xrs2  s1 sense vss sky130_fd_pr__res_high_po_0p35 l=20.6 $ 20 k into the pair gates, second pole
xrr1  vdd ref vss sky130_fd_pr__res_xhigh_po_1p41 l=50 $ 74 k, wide and long so the mid-rail ratio holds to 0.4 % under mismatch
xrr2  ref vss vss sky130_fd_pr__res_xhigh_po_1p41 l=50 $ matches xrr1
xcr   ref vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, holds ref against the pair's gate kick
xot   otail ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 3 uA, a low gm for a slow integrator
xo1   omir ref otail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ 8 um2 for about 1 mV of offset
xo2   ctl sense otail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ matches xo1
xom1  omir omir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 for offset, mirror pole still near 80 MHz
xom2  ctl omir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xom1
xci   ctlz vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 0.4 pF, the integrator
xrz   ctl ctlz vss sky130_fd_pr__res_high_po_0p35 l=20.6 $ 20 k, a zero near 20 MHz; without it the loop rang for 60 ns at ss_cold
cctz  ctlz vss 1f $ wire
xinj  a0 ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold keeps ctl between 0.6 and 1 V over the corners; long for a low gain
xsink a0 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 7 uA, the fixed half of the trim current
cs1   s1 vss 1f $ wire
cse   sense vss 1f $ wire
cre   ref vss 1f $ wire
cot   otail vss 1f $ wire
com   omir vss 1f $ wire
cct   ctl vss 2f $ wire

.ends cml2cmos

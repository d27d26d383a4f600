* Retiming of the fine-bank controls on a delayed ckv32

.subckt retime_flop clock d q vdd vss

* input latch, open while the clock is low
xlatchp1 latch_mid d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, twice the nMOS
xlatchp2 latch clock latch_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, twice the nMOS
xlatchn latch d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
clatch_mid latch_mid vss 0.3f $ wire
clatch latch vss 0.5f $ wire

* precharged stage
xprep precharge clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ recharges in half a cycle with room to spare
xevaln1 precharge latch eval_mid vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ fast fall, this is the slow path to a falling output
xevaln2 eval_mid clock vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ fast fall, this is the slow path to a falling output
cprecharge precharge vss 0.5f $ wire
ceval_mid eval_mid vss 0.3f $ wire

* output stage
* A falling output passes one gate more than a rising one, so this stage pulls
* up hard and down gently to bring the two within a few ps of each other.
xoutp hold precharge vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong rise to catch up one gate delay
xoutn1 hold clock out_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack sized against the rising path
xoutn2 out_mid precharge vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack sized against the rising path
chold hold vss 0.5f $ wire
cout_mid out_mid vss 0.3f $ wire

* driver for one unit switch pair
xdrivep q hold vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ about 30 fF of switch gates with a sharp edge
xdriven q hold vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches the pMOS edge

.ends retime_flop

.subckt retime ckv32 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vdd vss

* delay cell
* Four stages up to the flop clocks put it about 230 ps after ckv32 at tt
* (180 to 300 ps over corners), well before 0.5 ns, the earliest that the datasheet lets f_sel change.
xdelay1p delay1 ckv32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small load on ckv32
xdelay1n delay1 ckv32 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xdelay2p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ taper of about three
xdelay2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half the pMOS
xdelay3p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper of about four into the driver
xdelay3n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pMOS
cdelay1 delay1 vss 1f $ wire
cdelay2 delay2 vss 1f $ wire
cdelay3 delay3 vss 2f $ wire

* clock driver
xclockp clock delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ 125 fF of flop clocks with a sharp edge, two fingers since four narrow ones fall in a weak model bin
xclockn clock delay3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.2 $ the fall only precharges, so lighter than the pMOS
cclock clock vss 20f $ wire along the sixteen flops

* flops
xflop0 clock d0 f0 vdd vss retime_flop
xflop1 clock d1 f1 vdd vss retime_flop
xflop2 clock d2 f2 vdd vss retime_flop
xflop3 clock d3 f3 vdd vss retime_flop
xflop4 clock d4 f4 vdd vss retime_flop
xflop5 clock d5 f5 vdd vss retime_flop
xflop6 clock d6 f6 vdd vss retime_flop
xflop7 clock d7 f7 vdd vss retime_flop
xflop8 clock d8 f8 vdd vss retime_flop
xflop9 clock d9 f9 vdd vss retime_flop
xflop10 clock d10 f10 vdd vss retime_flop
xflop11 clock d11 f11 vdd vss retime_flop
xflop12 clock d12 f12 vdd vss retime_flop
xflop13 clock d13 f13 vdd vss retime_flop
xflop14 clock d14 f14 vdd vss retime_flop
xflop15 clock d15 f15 vdd vss retime_flop

.ends retime

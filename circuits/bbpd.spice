* Bang-bang phase detector

* A StrongARM sense amplifier with a set-reset latch, not a TSPC flop, since its
* cross-coupled pair regenerates sub-ps skews to the rails where a TSPC node would hang.

.subckt bbpd ref ckv32 early vdd vss

* REF splitter
* Both paths delay REF by about the sense amplifier's own decision time, which
* moves the flip point to within about 1 ps of zero skew at every corner.
xinvp ref_inv ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nMOS for a mid-rail trip point
xinvn ref_inv ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xtruep ref_true ref_inv vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives the input gate with a sharp edge
xtruen ref_true ref_inv vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ half the pMOS
xbarp ref_bar ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow, the one slow stage lands with the two fast ones
xbarn ref_bar ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow, the one slow stage lands with the two fast ones
cref_inv ref_inv vss 1f $ wire
cref_true ref_true vss 1f $ wire
cref_bar ref_bar vss 1f $ wire

* clocked tail
xtail tail ckv32 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ sets regeneration speed within the 5 fF clock budget
ctail tail vss 1f $ wire

* input pair
xinref sense_ref ref_true tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gain for a fast decision, light load on the splitter
xinbar sense_bar ref_bar tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the REF device
xshort sense_ref vdd sense_bar vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, keeps a path for a side whose input turns off mid-decision
csense_ref sense_ref vss 1f $ wire
csense_bar sense_bar vss 1f $ wire

* regenerative pair
xcrossn_ref latch_ref latch_bar sense_ref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ gm for a short regeneration constant
xcrossn_bar latch_bar latch_ref sense_bar vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of its partner
xcrossp_ref latch_ref latch_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores the winning side to vdd
xcrossp_bar latch_bar latch_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of its partner
clatch_ref latch_ref vss 1f $ wire
clatch_bar latch_bar vss 1f $ wire

* precharge
xpreout_ref latch_ref ckv32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 5 ns to precharge
xpreout_bar latch_bar ckv32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 5 ns to precharge
xpresense_ref sense_ref ckv32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears the previous decision from the inner node
xpresense_bar sense_bar ckv32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears the previous decision from the inner node

* latch buffers
* The set-reset latch loads its inputs by its own state, which would move the flip
* point by 4 to 5 ps with the last decision. Two small inverters a side hide it.
xholdp_ref ref_mid latch_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light, equal load on the regenerative node
xholdn_ref ref_mid latch_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdrivep_ref set_n ref_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.47 as=0.47 pd=3.7 ps=3.7 $ drives the latch input in one fast edge
xdriven_ref set_n ref_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half the pMOS
xholdp_bar bar_mid latch_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of the REF side
xholdn_bar bar_mid latch_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror of the REF side
xdrivep_bar reset_n bar_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.47 as=0.47 pd=3.7 ps=3.7 $ mirror of the REF side
xdriven_bar reset_n bar_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of the REF side
cref_mid ref_mid vss 0.5f $ wire
cbar_mid bar_mid vss 0.5f $ wire
cset_n set_n vss 0.5f $ wire
creset_n reset_n vss 0.5f $ wire

* set-reset latch
xsetp1 early set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 8 fF logic load in one stage
xsetp2 early late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as its neighbour
xsetn1 early set_n set_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, as strong as the pMOS
xsetn2 set_mid late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, as strong as the pMOS
xresetp1 late reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirrors the set side so both outputs load alike
xresetp2 late early vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirrors the set side
xresetn1 late reset_n reset_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirrors the set side
xresetn2 reset_mid early vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirrors the set side
cset_mid set_mid vss 0.5f $ wire
creset_mid reset_mid vss 0.5f $ wire
clate late vss 6f $ wire, plus a stand-in for the logic load so both sides match

.ends bbpd

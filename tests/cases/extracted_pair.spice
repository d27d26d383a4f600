* Small cross-coupled pair in the form Magic extracts, written here for the extraction tests
.subckt pair tp tn vss bias
X0 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X1 tail tn tp vss sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15
X2 tp tn tail vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X3 vss bias tail vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=12.5 ps=90.2 w=4 l=1
X5 tail tp tn vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X6 tn tp tail vss sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15
X7 tail tn tp vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X8 net_n3_1_7_275 bias vss sky130_fd_pr__res_high_po_0p35 l=12.5
X9 tp vss sky130_fd_pr__cap_mim_m3_1 l=1.42 w=1.42
X10 tn vss sky130_fd_pr__cap_mim_m3_1 l=1.42 w=1.42
X11 tp vss sky130_fd_pr__cap_mim_m3_1 l=1.42 w=1.42
X12 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0 ps=0 w=4 l=1
X13 tn vss sky130_fd_pr__cap_mim_m3_1 l=1.42 w=1.42
X14 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58
+ w=4 l=1
X15 net_n3_1_7_275 tail vss sky130_fd_pr__res_high_po_0p35 l=12.5
Cw0 bias tail 3.1e-16
Cw1 tail tn 1.84e-15
Cw2 tail tp 1.9e-15
Cw3 tn tp 9.82e-16
Cw4 tn vss 1.40e-15
Cw5 tp vss 1.43e-15
.ends pair

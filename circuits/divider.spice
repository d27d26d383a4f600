* Divide-by-32 ripple chain of TSPC stages with a synchronous restart
.subckt divider ck_div restart q0 q1 q2 q3 q4 vdd vss

* While restart is high the chain keeps counting until it reaches 28 (q4..q0 = 11100)
* and parks there with q0 held low. A park only stretches the levels the outputs
* already have, so no output can get a short pulse, whatever the phase at which
* restart arrives. After restart falls, q4 rises on the 29th ck_div rising edge.

* stage 0 with park
Xin_p0 x0_p1 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ three pmos in series must recharge x0 in a 139 ps half cycle
Xrestart_p0 x0_p2 restart x0_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ parallel with park_p0, same stack as in_p0
Xpark_p0 x0_p2 park x0_p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ as restart_p0
Xck_p0 x0 ck_div x0_p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ clocked end of the stack, as in_p0
Xin_n0 x0 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98                   $ discharges x0 only, has a whole half cycle
Xrestart_n0 x0 restart x0_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ holds x0 low while parked, two in series
Xpark_n0 x0_n1 park vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ as restart_n0
Xpre_p0 y0 ck_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ precharges y0 in the low half cycle at 3.6 GHz, ss
Xeval_n0 y0 x0 y0_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ evaluation stack sets the ck_div to q0 rise delay
Xevalck_n0 y0_n1 ck_div vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ as eval_n0
Xout_p0 q0 y0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                      $ pulls q0 up into about 20 fF in 40 ps
Xoutck_n0 q0 ck_div q0_n1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58          $ two in series pull q0 down within a 139 ps half cycle at ss
Xout_n0 q0_n1 y0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58               $ as outck_n0
Cx0 x0 vss 1f                                                                                                 $ wire
Cy0 y0 vss 1f                                                                                                 $ wire
Cq0 q0 vss 2f                                                                                                 $ wire

* stage 1
Xin_p1 x1_p1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ two in series recharge x in half a clock period
Xck_p1 x1 q0 x1_p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ as in_p1
Xin_n1 x1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                   $ discharges x only, minimum load on the feedback
Xpre_p1 y1 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98                  $ precharge has half a clock period
Xeval_n1 y1 x1 y1_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ fast rising output, every stage is on the ripple path
Xevalck_n1 y1_n1 q0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ as eval_n1
Xout_p1 q1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                      $ drives the next stage clock, the park decode and the snapshot
Xoutck_n1 q1 q0 q1_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ falling output is not on the ripple path
Xout_n1 q1_n1 y1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ as outck_n1
Cx1 x1 vss 1f                                                                                                 $ wire
Cy1 y1 vss 1f                                                                                                 $ wire
Cq1 q1 vss 2f                                                                                                 $ wire

* stage 2
Xin_p2 x2_p1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ as in_p1
Xck_p2 x2 q1 x2_p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ as in_p1
Xin_n2 x2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                   $ as in_n1
Xpre_p2 y2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98                  $ as pre_p1
Xeval_n2 y2 x2 y2_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ as eval_n1
Xevalck_n2 y2_n1 q1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ as eval_n1
Xout_p2 q2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                      $ as out_p1
Xoutck_n2 q2 q1 q2_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ as outck_n1
Xout_n2 q2_n1 y2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ as outck_n1
Cx2 x2 vss 1f                                                                                                 $ wire
Cy2 y2 vss 1f                                                                                                 $ wire
Cq2 q2 vss 2f                                                                                                 $ wire

* stage 3
Xin_p3 x3_p1 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ as in_p1
Xck_p3 x3 q2 x3_p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ as in_p1
Xin_n3 x3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                   $ as in_n1
Xpre_p3 y3 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98                  $ as pre_p1
Xeval_n3 y3 x3 y3_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ as eval_n1
Xevalck_n3 y3_n1 q2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ as eval_n1
Xout_p3 q3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                      $ as out_p1
Xoutck_n3 q3 q2 q3_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ as outck_n1
Xout_n3 q3_n1 y3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ as outck_n1
Cx3 x3 vss 1f                                                                                                 $ wire
Cy3 y3 vss 1f                                                                                                 $ wire
Cq3 q3 vss 2f                                                                                                 $ wire

* stage 4
Xin_p4 x4_p1 q4_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ as in_p1
Xck_p4 x4 q3 x4_p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ as in_p1
Xin_n4 x4 q4_int vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58               $ as in_n1
Xpre_p4 y4 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98                  $ as pre_p1
Xeval_n4 y4 x4 y4_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ as eval_n1
Xevalck_n4 y4_n1 q3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ as eval_n1
Xout_p4 q4_int y4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                  $ as out_p1
Xoutck_n4 q4_int q3 q4_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ as outck_n1
Xout_n4 q4_n1 y4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ as outck_n1
Cx4 x4 vss 1f                                                                                                 $ wire
Cy4 y4 vss 1f                                                                                                 $ wire
Cq4_int q4_int vss 2f                                                                                         $ wire

* ckv32 buffer
* q4 leaves the block, so it is driven statically rather than from a node that floats
* for 2.5 ns of every q3 cycle
Xbuffer_n1 q4_b q4_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ sized for the 6 um gate of buffer_p2 and buffer_n2
Xbuffer_p1 q4_b q4_int vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ as buffer_n1
Xbuffer_n2 q4 q4_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ about 30 fF of PD, logic inverter and retime delay cell
Xbuffer_p2 q4 q4_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ as buffer_n2
Cq4b q4_b vss 1f                                                                                              $ wire
Cq4 q4 vss 3f                                                                                                 $ wire

* park decode
* park = q4 q3 q2 !q1. Entering 28 from 29 moves only q0, so park has been settled for
* a whole cycle by then, and x0 needs no decode of q0
Xupper_n1 upper_b q4 upper_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ three in series, upper bits change once in 8 cycles
Xupper_n2 upper_s1 q3 upper_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as upper_n1
Xupper_n3 upper_s2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ as upper_n1
Xupper_p1 upper_b q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, light load on the ripple outputs
Xupper_p2 upper_b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ as upper_p1
Xupper_p3 upper_b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ as upper_p1
Xpark_n1 park q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ minimum, light load on q1
Xpark_n2 park upper_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ as park_n1
Xpark_p1 park q1 park_s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ two in series drive the 3 um of stage 0 gates
Xpark_p2 park_s1 upper_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ as park_p1
Cupperb upper_b vss 1f                                                                                        $ wire
Cpark park vss 1f                                                                                             $ wire

.ends divider

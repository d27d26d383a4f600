* REF retimed by ck_div, divider state captured per reference cycle, and the restart edge
.subckt snapshot ref ck_div q0 q1 q2 q3 q4 arm restart s0 s1 s2 s3 s4 vdd vss

* We retime REF on a rising and then a falling ck_div edge, so ref_2 moves midway
* between q0 edges. The word is the count as it stands after the next rising ck_div
* edge. q1 to q4 are latched after the first falling q0 that follows ref_2, once their
* ripple has settled. Bit 0 says whether ref_2 came before or after the rising q0 that
* precedes that falling q0, so both choices rest on ref_2 as seen at q0 edges one DCO
* cycle apart and cannot disagree.

* reference retiming, rising edge
Xr1_in_p r1_xp ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                      $ two in series recharge x within a half cycle
Xr1_ck_p r1_x ck_div r1_xp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                  $ as r1_in_p, kept small for the ck_div load
Xr1_in_n r1_x ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    $ minimum, x has the whole half cycle to fall
Xr1_pre_p r1_y ck_div vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                   $ precharges y in a half cycle at ss
Xr1_eval_n r1_y r1_x r1_yn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                  $ y falls within a half cycle at ss
Xr1_evalck_n r1_yn ck_div vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78               $ as r1_eval_n
Xr1_out_p ref_1 r1_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                    $ drives r2 and the window gate, about 5 fF
Xr1_outck_n ref_1 ck_div r1_qn vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18              $ two in series, ref_1 falls within the half cycle at ss_cold; at 1 um the restart at ff_cold took 30 cycles
Xr1_out_n r1_qn r1_y vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                    $ as r1_outck_n
Cr1_x r1_x vss 0.5f                                                                                                    $ wire
Cr1_y r1_y vss 0.5f                                                                                                    $ wire
Cref_1 ref_1 vss 1.5f                                                                                                  $ wire

* reference retiming, falling edge
Xr2_in_p r2_x ref_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                     $ x may rise in either clock phase, a half cycle is enough
Xr2_ck_n r2_x ck_div r2_xn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                  $ two in series pull x down within a half cycle
Xr2_in_n r2_xn ref_1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                    $ as r2_ck_n
Xr2_dis_n r2_y ck_div vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ minimum, discharges y in a half cycle
Xr2_eval_p r2_yp r2_x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                       $ two in series, rising y sets the ref_2 delay
Xr2_evalck_p r2_y ck_div r2_yp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ as r2_eval_p
Xr2_out_n ref_2 r2_y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                    $ falling ref_2 is not timed
Xr2_out_p r2_qp r2_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98                    $ two in series lift ref_2 into about 6 fF within a half cycle
Xr2_outck_p ref_2 ck_div r2_qp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98              $ as r2_out_p
Cr2_x r2_x vss 0.5f                                                                                                    $ wire
Cr2_y r2_y vss 0.5f                                                                                                    $ wire
Cref_2 ref_2 vss 1f                                                                                                    $ wire
Xref_2_inv_n ref_2_b ref_2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ feeds the bit 0 flop
Xref_2_inv_p ref_2_b ref_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ rising ref_2_b is not timed
Cref_2_b ref_2_b vss 2f                                                                                                $ wire

* restart
* restart = arm and not window, so restart drops for one or two cycles after REF rises
* and the divider, parked at 28 since then, leaves on that edge. We put arm in the
* evaluation stack rather than invert it. A rising arm can then lift restart inside a
* high clock phase, which is safe because a park only stretches levels, while a falling
* arm or REF releases it on a rising edge. The window closes at any phase of ck_div, but
* the divider is far from 28 by then, so a late or slow rise of restart is harmless.
* While restart is high, its output stage pulls it down at every rising edge until y
* falls, so we put the clock device next to y, where the stack below it is already
* discharged, and keep that dip well clear of the divider's threshold at ss.
Xrestart_in_p restart_xp window vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78         $ as r1_in_p
Xrestart_ck_p restart_x ck_div restart_xp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ as r1_ck_p
Xrestart_in_n restart_x window vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ as r1_in_n
Xrestart_pre_p restart_y ck_div vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78         $ as r1_pre_p
Xrestart_evalck_n restart_y ck_div restart_y1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ three in series, y falls within 60 ps at ss
Xrestart_eval_n restart_y1 restart_x restart_y2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as restart_evalck_n
Xrestart_arm_n restart_y2 arm vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98           $ as restart_evalck_n
Xrestart_out_p restart restart_y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ drives 3 um of divider stage 0 gates and the wire
Xrestart_outck_n restart ck_div restart_qn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ fast falling restart releases the park in time
Xrestart_out_n restart_qn restart_y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ as restart_outck_n
Crestart_x restart_x vss 0.5f                                                                                          $ wire
Crestart_y restart_y vss 0.5f                                                                                          $ wire
Crestart restart vss 1.5f                                                                                              $ wire

* capture strobe
* q1 to q4 move only after a rising q0 and their ripple can outlast a DCO cycle, so the
* latches close after the first falling q0 that follows ref_2. We open them half a cycle
* earlier, on ref_1, because that q0 edge can follow ref_2 by as little as 100 ps.
* Bits 0 to 3 close two inverters after the take, near the middle of q3's stable time.
* q4 comes through the divider's output buffer and settles up to 510 ps after the rising
* q0 at ss_hot, which is later than that close, so its latch closes on window_4, about
* 180 ps later at ss_hot and 90 ps at ff_cold. q4 cannot move again for another DCO
* cycle and a ripple.
* The take flop has no input latch, so taken clears when ref_2 falls even while the
* divider is parked with q0 low. A latch clocked by q0 would hold taken high through a
* park that begins after the take, which keeps the next window shut until arm falls.
Xtake_dis_n take_y q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ minimum, y has a whole DCO cycle to fall
Xtake_eval_p take_yp ref_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78             $ two in series, y rises within a half cycle
Xtake_evalck_p take_y q0 take_yp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78            $ as take_eval_p
Xtake_out_n taken take_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ falling taken is not timed
Xtake_out_p taken_qp take_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18             $ two in series, rising taken ends the window
Xtake_outck_p taken q0 taken_qp vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18             $ as take_out_p, light on q0
Ctake_y take_y vss 0.5f                                                                                                $ wire
Ctaken taken vss 1f                                                                                                    $ wire
Xdelay_a_n taken_b taken vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ minimum, with delay_b about 100 ps at tt
Xdelay_a_p taken_b taken vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ minimum, falling taken_b sets half the delay
Xdelay_b_n taken_late taken_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ as delay_a_n
Xdelay_b_p taken_late taken_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ rising taken_late closes the window, two gate loads
Ctaken_b taken_b vss 1f                                                                                                $ wire
Ctaken_late taken_late vss 1f                                                                                          $ wire

Xwindow_ref_p window_p ref_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ two in series, the window opens within a half cycle
Xwindow_take_p window taken_late window_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ as window_ref_p
Xwindow_ref_n window ref_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum, holds the window shut while REF is low
Xwindow_take_n window taken_late vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ falling window shuts five latches together
Xstrobe_n strobe window vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ falling strobe is not timed
Xstrobe_p strobe window vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                     $ rising strobe shuts the latch pmos 30 ps after the nmos
Cstrobe strobe vss 3f                                                                                                  $ wire
Cwindow window vss 3f                                                                                                  $ wire
Xlate_a_n window_4 strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ long, delays the close alone so a short window still opens bit 4
Xlate_a_p window_4 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlate_b_n strobe_4 window_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate_b_p strobe_4 window_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwindow_4 window_4 vss 1f                                                                                              $ wire
Cstrobe_4 strobe_4 vss 1f                                                                                              $ wire

* bit 0
* A flop on rising q0 samples ref_2. If ref_2 was still low at the rising q0 before the
* take, the count had not stepped past that q0 edge when REF was retimed and bit 0 is 1.
* Sampling q0 on ref_2 would be a second decision on the race that the take decides,
* and at ss_hot a late ref_2 lands on the q0 edge, where the two can disagree by 2.
Xseen_in_p seen_xp ref_2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xseen_ck_p seen_x q0 seen_xp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xseen_in_n seen_x ref_2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xseen_pre_p seen_y q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xseen_eval_n seen_y seen_x seen_yn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xseen_evalck_n seen_yn q0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xseen_out_p ref_seen seen_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xseen_outck_n ref_seen q0 seen_qn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xseen_out_n seen_qn seen_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cseen_x seen_x vss 0.5f                                                                                                $ wire
Cseen_y seen_y vss 0.5f                                                                                                $ wire
Cref_seen ref_seen vss 1f                                                                                              $ wire

* word latches
* Each latch is open from ref_1 to the strobe. Its input is a clocked inverter because
* q1 to q3 float while their stage clocks are low. A floating low node in this kit
* charges up through pmos leakage within a few ns at 125 C, so an nmos keeper holds a
* low s. A high s floats, and leakage only pulls it further up, but a rising s that has
* not passed the keeper's inverter when the latch closes is pulled back down, so the
* input pmos are sized for the slowest rise at ss_hot.
Xlatch0_in_p latch0_p ref_seen vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58       $ two in series lift s past the keeper within 100 ps at ss_hot
Xlatch0_ck_p s0 strobe latch0_p vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58             $ as latch0_in_p
Xlatch0_ck_n s0 window latch0_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ as latch0_in_p
Xlatch0_in_n latch0_n ref_seen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ as latch0_in_p
Xback0_n back_0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                      $ turns the keeper off within 100 ps of a rising s
Xback0_p back_0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ minimum, rising back is not timed
Xkeep0_n s0 back_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ long and weak, a tenth of the latch input current
Cback_0 back_0 vss 0.5f                                                                                                $ wire
Xlatch1_in_p latch1_p q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58                $ as latch0_in_p
Xlatch1_ck_p s1 strobe latch1_p vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58             $ as latch0_in_p
Xlatch1_ck_n s1 window latch1_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ as latch0_in_p
Xlatch1_in_n latch1_n q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ as latch0_in_p
Xback1_n back_1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                      $ as back0_n
Xback1_p back_1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ as back0_p
Xkeep1_n s1 back_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ as keep0_n
Cback_1 back_1 vss 0.5f                                                                                                $ wire
Xlatch2_in_p latch2_p q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58                $ as latch0_in_p
Xlatch2_ck_p s2 strobe latch2_p vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58             $ as latch0_in_p
Xlatch2_ck_n s2 window latch2_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ as latch0_in_p
Xlatch2_in_n latch2_n q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ as latch0_in_p
Xback2_n back_2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                      $ as back0_n
Xback2_p back_2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ as back0_p
Xkeep2_n s2 back_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ as keep0_n
Cback_2 back_2 vss 0.5f                                                                                                $ wire
Xlatch3_in_p latch3_p q3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58                $ as latch0_in_p
Xlatch3_ck_p s3 strobe latch3_p vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58             $ as latch0_in_p
Xlatch3_ck_n s3 window latch3_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ as latch0_in_p
Xlatch3_in_n latch3_n q3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ as latch0_in_p
Xback3_n back_3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                      $ as back0_n
Xback3_p back_3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ as back0_p
Xkeep3_n s3 back_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ as keep0_n
Cback_3 back_3 vss 0.5f                                                                                                $ wire
Xlatch4_in_p latch4_p q4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58                $ as latch0_in_p
Xlatch4_ck_p s4 strobe_4 latch4_p vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58             $ as latch0_in_p
Xlatch4_ck_n s4 window_4 latch4_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ as latch0_in_p
Xlatch4_in_n latch4_n q4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ as latch0_in_p
Xback4_n back_4 s4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                      $ as back0_n
Xback4_p back_4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ as back0_p
Xkeep4_n s4 back_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ as keep0_n
Cback_4 back_4 vss 0.5f                                                                                                $ wire

.ends snapshot

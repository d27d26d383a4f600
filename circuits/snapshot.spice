* REF retimed by ck_div, divider state captured per reference cycle, and the restart edge
.subckt snapshot ref ck_div q0 q1 q2 q3 q4 arm restart s0 s1 s2 s3 s4 vdd vss

* Timing, REF rising at t = 0 and ck_div period T. ref_1 samples REF on the first ck_div
* edge after it (E1, 0 to T later); ref_2 follows at E2, ref_3 at E3 and so on. The word
* holds the count after E4, counting up by one per DCO cycle modulo 32. The bits are
* captured by about E5 + 0.3 ns and re-registered on the strobe, which is REF's falling
* edge retimed the same way (about 5 ns + 3 T after REF rises). s[4:0] then holds for a
* whole REF period, so the logic reads it on the next ref_clk edge with about 3.5 ns of
* setup and 6 ns of hold.

* reference retiming
Xr1_in_p r1_xp ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ two in series recharge x in a half cycle at ss, 3.6 GHz
Xr1_ck_p r1_x ck_div r1_xp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ as r1_in_p
Xr1_in_n r1_x ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                            $ minimum, x has the whole half cycle to fall
Xr1_pre_p r1_y ck_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ y precharges in a half cycle at ss
Xr1_eval_n r1_y r1_x r1_yn vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                          $ chain of five must each settle in one cycle at ss
Xr1_evalck_n r1_yn ck_div vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                       $ as r1_eval_n
Xr1_out_p ref_1 r1_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                $ drives the next flop, gates and the wire
Xr1_outck_n ref_1 ck_div r1_qn vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                      $ as r1_out_n
Xr1_out_n r1_qn r1_y vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                            $ as r1_eval_n
Cr1_x r1_x vss 0.5f                                                                                                            $ wire
Cr1_y r1_y vss 0.5f                                                                                                            $ wire
Cr1_q ref_1 vss 1f                                                                                                             $ wire
Xr2_in_p r2_xp ref_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                $ as r1_in_p
Xr2_ck_p r2_x ck_div r2_xp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ as r1_ck_p
Xr2_in_n r2_x ref_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                          $ as r1_in_n
Xr2_pre_p r2_y ck_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ as r1_pre_p
Xr2_eval_n r2_y r2_x r2_yn vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                          $ as r1_eval_n
Xr2_evalck_n r2_yn ck_div vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                       $ as r1_evalck_n
Xr2_out_p ref_2 r2_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                $ as r1_out_p
Xr2_outck_n ref_2 ck_div r2_qn vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                      $ as r1_outck_n
Xr2_out_n r2_qn r2_y vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                            $ as r1_out_n
Cr2_x r2_x vss 0.5f                                                                                                            $ wire
Cr2_y r2_y vss 0.5f                                                                                                            $ wire
Cr2_q ref_2 vss 1f                                                                                                             $ wire
Xr3_in_p r3_xp ref_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                $ as r1_in_p
Xr3_ck_p r3_x ck_div r3_xp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ as r1_ck_p
Xr3_in_n r3_x ref_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                          $ as r1_in_n
Xr3_pre_p r3_y ck_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ as r1_pre_p
Xr3_eval_n r3_y r3_x r3_yn vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                          $ as r1_eval_n
Xr3_evalck_n r3_yn ck_div vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                       $ as r1_evalck_n
Xr3_out_p ref_3 r3_y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                                $ ref_3 drives the window, the restart stage and the strobe buffer
Xr3_outck_n ref_3 ck_div r3_qn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                      $ as r3_out_p
Xr3_out_n r3_qn r3_y vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                            $ as r3_out_p
Cr3_x r3_x vss 0.5f                                                                                                            $ wire
Cr3_y r3_y vss 0.5f                                                                                                            $ wire
Cr3_q ref_3 vss 1f                                                                                                             $ wire
Xr4_in_p r4_xp ref_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                $ as r1_in_p
Xr4_ck_p r4_x ck_div r4_xp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ as r1_ck_p
Xr4_in_n r4_x ref_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                          $ as r1_in_n
Xr4_pre_p r4_y ck_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ as r1_pre_p
Xr4_eval_n r4_y r4_x r4_yn vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                          $ as r1_eval_n
Xr4_evalck_n r4_yn ck_div vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                       $ as r1_evalck_n
Xr4_out_p ref_4 r4_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                                $ as r1_out_p
Xr4_outck_n ref_4 ck_div r4_qn vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                      $ as r1_outck_n
Xr4_out_n r4_qn r4_y vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                            $ as r1_out_n
Cr4_x r4_x vss 0.5f                                                                                                            $ wire
Cr4_y r4_y vss 0.5f                                                                                                            $ wire
Cr4_q ref_4 vss 1f                                                                                                             $ wire

Xr4_inv_n ref_4b ref_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       $ minimum, one flop input
Xr4_inv_p ref_4b ref_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       $ as r4_inv_n
Cref_4b ref_4b vss 0.5f                                                                                                        $ wire
Xr5_in_p r5_xp ref_4b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ as r1_in_p
Xr5_ck_p r5_x ck_div r5_xp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                              $ as r1_ck_p
Xr5_in_n r5_x ref_4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                         $ as r1_in_n
Xr5_pre_p r5_y ck_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                               $ as r1_pre_p
Xr5_eval_n r5_y r5_x r5_yn vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                          $ as r1_eval_n
Xr5_evalck_n r5_yn ck_div vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                       $ as r1_evalck_n
Xr5_out_p ref_5 r5_y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                                $ ref_5 must rise well before take when q0 falls on E5
Xr5_outck_n ref_5 ck_div r5_qn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                      $ as r5_out_p
Xr5_out_n r5_qn r5_y vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                            $ as r5_out_p
Cr5_x r5_x vss 0.5f                                                                                                            $ wire
Cr5_y r5_y vss 0.5f                                                                                                            $ wire
Cr5_q ref_5 vss 1f                                                                                                             $ wire

* strobe
Xstrobe_a_n strobe_b ref_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ minimum, drives strobe_b only
Xstrobe_a_p strobe_b ref_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ as strobe_a_n
Xstrobe_b_n strobe strobe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                         $ clocks six flops, about 10 fF
Xstrobe_b_p strobe strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                         $ as strobe_b_n
Cstrobe_b strobe_b vss 0.5f                                                                                                    $ wire
Cstrobe strobe vss 2f                                                                                                          $ wire

* arm
* arm comes from the ref_clk domain just after a REF edge, so we sample it half a
* reference period later and then once more on ck_div, so that restart only moves right
* after a ck_div edge
Xarm_in_p arm_xp arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                            $ clocked once per reference cycle, minimum speed needed
Xarm_ck_p arm_x strobe arm_xp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                       $ as arm_in_p
Xarm_in_n arm_x arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                          $ as arm_in_p
Xarm_pre_p arm_y strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ as arm_in_p
Xarm_eval_n arm_y arm_x arm_yn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                      $ as arm_in_p
Xarm_evalck_n arm_yn strobe vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                     $ as arm_in_p
Xarm_out_p arm_b arm_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                          $ as arm_in_p
Xarm_outck_n arm_b strobe arm_qn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                    $ as arm_in_p
Xarm_out_n arm_qn arm_y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                         $ as arm_in_p
Carm_x arm_x vss 0.5f                                                                                                          $ wire
Carm_y arm_y vss 0.5f                                                                                                          $ wire
Carm_q arm_b vss 1f                                                                                                            $ wire
Xsync_in_p sync_xp arm_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                            $ as r1_in_p
Xsync_ck_p sync_x ck_div sync_xp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ as r1_ck_p
Xsync_in_n sync_x arm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ as r1_in_n
Xsync_pre_p sync_y ck_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                           $ as r1_pre_p
Xsync_eval_n sync_y sync_x sync_yn vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                  $ as r1_eval_n
Xsync_evalck_n sync_yn ck_div vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                   $ as r1_evalck_n
Xsync_out_p armed sync_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                            $ as r1_out_p
Xsync_outck_n armed ck_div sync_qn vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                  $ as r1_outck_n
Xsync_out_n sync_qn sync_y vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                      $ as r1_out_n
Csync_x sync_x vss 0.5f                                                                                                        $ wire
Csync_y sync_y vss 0.5f                                                                                                        $ wire
Csync_q armed vss 1f                                                                                                           $ wire

Xarmed_inv_n armed_b armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ minimum, one gate load
Xarmed_inv_p armed_b armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ as armed_inv_n
Carmed_b armed_b vss 0.5f                                                                                                      $ wire

* restart
* The first stage of this flop is a clocked AOI, restart = armed and not (ref_2 and
* ref_3), so restart is low for the one cycle after E3 and the divider leaves its park
* state on E4. A keeper holds restart while ck_div is low.
Xrestart_ck_p restart_x ck_div restart_xp1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ three-high pmos stack, x must rise within a half cycle
Xrestart_arm_p restart_xp1 armed_b restart_xp2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58      $ as restart_ck_p
Xrestart_r2_p restart_xp2 ref_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                 $ as restart_ck_p
Xrestart_r3_p restart_xp2 ref_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58                 $ as restart_ck_p
Xrestart_arm_n restart_x armed_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ minimum, x has a whole cycle to fall
Xrestart_r2_n restart_x ref_2 restart_xn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78            $ two in series, as restart_arm_n
Xrestart_r3_n restart_xn ref_3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                  $ as restart_r2_n
Xrestart_pre_p restart_y ck_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ as r1_pre_p
Xrestart_eval_n restart_y restart_x restart_yn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ fast falling restart releases the park in time
Xrestart_evalck_n restart_yn ck_div vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ as restart_eval_n
Xrestart_out_p restart restart_y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ drives 3 um of divider stage 0 gates and the wire
Xrestart_outck_n restart ck_div restart_qn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ as restart_eval_n
Xrestart_out_n restart_qn restart_y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ as restart_eval_n
Xkeep_a_n restart_k restart vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ minimum, keeper sense
Xkeep_a_p restart_k restart vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ as keep_a_n
Xkeep_b_n restart restart_k vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                     $ long and weak, the flop overrides it
Xkeep_b_p restart restart_k vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                     $ as keep_b_n
Crestart_x restart_x vss 0.5f                                                                                                  $ wire
Crestart_y restart_y vss 0.5f                                                                                                  $ wire
Crestart restart vss 1.5f                                                                                                      $ wire
Crestart_k restart_k vss 0.5f                                                                                                  $ wire

* capture window
* window is high from E3 to E5. We delay it by about 200 ps so that its edges fall
* midway between q0 edges, which come 60 to 110 ps after ck_div edges
Xwindow_n1 window ref_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ minimum, 100 MHz
Xwindow_n2 window ref_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ as window_n1
Xwindow_p1 window ref_3 window_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ two in series, fast rise sets the capture0 instant at ss
Xwindow_p2 window_p ref_5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ as window_p1
Xwindow_a_n window_b window vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ minimum, part of the delay
Xwindow_a_p window_b window vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ as window_a_n
Xwindow_c_n window_c window_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ as window_a_n
Xwindow_c_p window_c window_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ as window_a_n
Xwindow_e_n window_e window_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ as window_a_n
Xwindow_e_p window_e window_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ as window_a_n
Xwindow_d_n window_d window_e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ feeds the take flop only
Xwindow_d_p window_d window_e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ as window_d_n
Cwindow window vss 0.5f                                                                                                        $ wire
Cwindow_b window_b vss 0.5f                                                                                                    $ wire
Cwindow_c window_c vss 0.5f                                                                                                    $ wire
Cwindow_e window_e vss 0.5f                                                                                                    $ wire
Cwindow_d window_d vss 1f                                                                                                      $ wire

* capture clock
* q1 to q4 move only after a rising q0, and a ripple can outlast one DCO cycle, so we
* sample them on the first falling q0 inside the window. The take flop and its buffer
* put that sample 130 to 240 ps after q0 falls, in the middle of their stable time.
Xq0_inv_n q0_b q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                            $ minimum load on the fastest divider output
Xq0_inv_p q0_b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                            $ as q0_inv_n
Cq0_b q0_b vss 0.5f                                                                                                            $ wire
Xtake_in_p take_xp window_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                         $ as r1_in_p
Xtake_ck_p take_x q0_b take_xp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ as r1_ck_p
Xtake_in_n take_x window_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ as r1_in_n
Xtake_pre_p take_y q0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                             $ as r1_pre_p
Xtake_eval_n take_y take_x take_yn vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                  $ as r1_eval_n
Xtake_evalck_n take_yn q0_b vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                     $ as r1_evalck_n
Xtake_out_p taken_b take_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ as r1_out_p
Xtake_outck_n taken_b q0_b take_qn vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                  $ as r1_outck_n
Xtake_out_n take_qn take_y vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                      $ as r1_out_n
Ctake_x take_x vss 0.5f                                                                                                        $ wire
Ctake_y take_y vss 0.5f                                                                                                        $ wire
Ctake_q taken_b vss 1f                                                                                                         $ wire

Xtake_buf_n take taken_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                            $ clocks five capture flops
Xtake_buf_p take taken_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                            $ as take_buf_n
Ctake take vss 1.5f                                                                                                            $ wire

* capture
* take comes about E5 when q0 falls on E4 and about E6 when it falls on E5. ref_5 rises
* on E5 and two inverters move it to the middle, so capture0 reads bit 0 of the count
Xlate_a_n late_b ref_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       $ minimum, sets half of the 80 ps delay
Xlate_a_p late_b ref_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       $ as late_a_n
Xlate_b_n late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                        $ as late_a_n
Xlate_b_p late late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                        $ as late_a_n
Clate_b late_b vss 0.5f                                                                                                        $ wire
Clate late vss 0.5f                                                                                                            $ wire
Xcapture0_in_p capture0_xp late vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                 $ clocked once per reference cycle, minimum speed needed
Xcapture0_ck_p capture0_x take capture0_xp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78          $ as arm_in_p
Xcapture0_in_n capture0_x late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ as arm_in_p
Xcapture0_pre_p capture0_y take vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ as arm_in_p
Xcapture0_eval_n capture0_y capture0_x capture0_yn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as arm_in_p
Xcapture0_evalck_n capture0_yn take vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78             $ as arm_in_p
Xcapture0_out_p held_0 capture0_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18               $ as arm_in_p
Xcapture0_outck_n held_0 take capture0_qn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78           $ as arm_in_p
Xcapture0_out_n capture0_qn capture0_y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78          $ as arm_in_p
Ccapture0_x capture0_x vss 0.5f                                                                                                $ wire
Ccapture0_y capture0_y vss 0.5f                                                                                                $ wire
Ccapture0_q held_0 vss 1f                                                                                                      $ wire
Xcapture1_in_p capture1_xp q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                   $ clocked once per reference cycle, minimum speed needed
Xcapture1_ck_p capture1_x take capture1_xp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78          $ as arm_in_p
Xcapture1_in_n capture1_x q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ as arm_in_p
Xcapture1_pre_p capture1_y take vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ as arm_in_p
Xcapture1_eval_n capture1_y capture1_x capture1_yn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as arm_in_p
Xcapture1_evalck_n capture1_yn take vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78             $ as arm_in_p
Xcapture1_out_p held_1 capture1_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18               $ as arm_in_p
Xcapture1_outck_n held_1 take capture1_qn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78           $ as arm_in_p
Xcapture1_out_n capture1_qn capture1_y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78          $ as arm_in_p
Ccapture1_x capture1_x vss 0.5f                                                                                                $ wire
Ccapture1_y capture1_y vss 0.5f                                                                                                $ wire
Ccapture1_q held_1 vss 1f                                                                                                      $ wire
Xcapture2_in_p capture2_xp q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                   $ clocked once per reference cycle, minimum speed needed
Xcapture2_ck_p capture2_x take capture2_xp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78          $ as arm_in_p
Xcapture2_in_n capture2_x q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ as arm_in_p
Xcapture2_pre_p capture2_y take vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ as arm_in_p
Xcapture2_eval_n capture2_y capture2_x capture2_yn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as arm_in_p
Xcapture2_evalck_n capture2_yn take vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78             $ as arm_in_p
Xcapture2_out_p held_2 capture2_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18               $ as arm_in_p
Xcapture2_outck_n held_2 take capture2_qn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78           $ as arm_in_p
Xcapture2_out_n capture2_qn capture2_y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78          $ as arm_in_p
Ccapture2_x capture2_x vss 0.5f                                                                                                $ wire
Ccapture2_y capture2_y vss 0.5f                                                                                                $ wire
Ccapture2_q held_2 vss 1f                                                                                                      $ wire
Xcapture3_in_p capture3_xp q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                   $ clocked once per reference cycle, minimum speed needed
Xcapture3_ck_p capture3_x take capture3_xp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78          $ as arm_in_p
Xcapture3_in_n capture3_x q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ as arm_in_p
Xcapture3_pre_p capture3_y take vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ as arm_in_p
Xcapture3_eval_n capture3_y capture3_x capture3_yn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as arm_in_p
Xcapture3_evalck_n capture3_yn take vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78             $ as arm_in_p
Xcapture3_out_p held_3 capture3_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18               $ as arm_in_p
Xcapture3_outck_n held_3 take capture3_qn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78           $ as arm_in_p
Xcapture3_out_n capture3_qn capture3_y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78          $ as arm_in_p
Ccapture3_x capture3_x vss 0.5f                                                                                                $ wire
Ccapture3_y capture3_y vss 0.5f                                                                                                $ wire
Ccapture3_q held_3 vss 1f                                                                                                      $ wire
Xcapture4_in_p capture4_xp q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                   $ clocked once per reference cycle, minimum speed needed
Xcapture4_ck_p capture4_x take capture4_xp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78          $ as arm_in_p
Xcapture4_in_n capture4_x q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ as arm_in_p
Xcapture4_pre_p capture4_y take vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ as arm_in_p
Xcapture4_eval_n capture4_y capture4_x capture4_yn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as arm_in_p
Xcapture4_evalck_n capture4_yn take vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78             $ as arm_in_p
Xcapture4_out_p held_4 capture4_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18               $ as arm_in_p
Xcapture4_outck_n held_4 take capture4_qn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78           $ as arm_in_p
Xcapture4_out_n capture4_qn capture4_y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78          $ as arm_in_p
Ccapture4_x capture4_x vss 0.5f                                                                                                $ wire
Ccapture4_y capture4_y vss 0.5f                                                                                                $ wire
Ccapture4_q held_4 vss 1f                                                                                                      $ wire

* word register
Xword0_in_p word0_xp held_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                     $ clocked once per reference cycle, minimum speed needed
Xword0_ck_p word0_x strobe word0_xp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                 $ as arm_in_p
Xword0_in_n word0_x held_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ as arm_in_p
Xword0_pre_p word0_y strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ as arm_in_p
Xword0_eval_n word0_y word0_x word0_yn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78              $ as arm_in_p
Xword0_evalck_n word0_yn strobe vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                 $ as arm_in_p
Xword0_out_p word_0 word0_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                     $ as arm_in_p
Xword0_outck_n word_0 strobe word0_qn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78               $ as arm_in_p
Xword0_out_n word0_qn word0_y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                   $ as arm_in_p
Cword0_x word0_x vss 0.5f                                                                                                      $ wire
Cword0_y word0_y vss 0.5f                                                                                                      $ wire
Cword0_q word_0 vss 1f                                                                                                         $ wire
Xs0_drive_n s0 word_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                        $ drives one logic input
Xs0_drive_p s0 word_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                        $ as s0_drive_n
Xword1_in_p word1_xp held_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                     $ clocked once per reference cycle, minimum speed needed
Xword1_ck_p word1_x strobe word1_xp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                 $ as arm_in_p
Xword1_in_n word1_x held_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ as arm_in_p
Xword1_pre_p word1_y strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ as arm_in_p
Xword1_eval_n word1_y word1_x word1_yn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78              $ as arm_in_p
Xword1_evalck_n word1_yn strobe vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                 $ as arm_in_p
Xword1_out_p word_1 word1_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                     $ as arm_in_p
Xword1_outck_n word_1 strobe word1_qn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78               $ as arm_in_p
Xword1_out_n word1_qn word1_y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                   $ as arm_in_p
Cword1_x word1_x vss 0.5f                                                                                                      $ wire
Cword1_y word1_y vss 0.5f                                                                                                      $ wire
Cword1_q word_1 vss 1f                                                                                                         $ wire
Xs1_drive_n s1 word_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                        $ drives one logic input
Xs1_drive_p s1 word_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                        $ as s0_drive_n
Xword2_in_p word2_xp held_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                     $ clocked once per reference cycle, minimum speed needed
Xword2_ck_p word2_x strobe word2_xp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                 $ as arm_in_p
Xword2_in_n word2_x held_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ as arm_in_p
Xword2_pre_p word2_y strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ as arm_in_p
Xword2_eval_n word2_y word2_x word2_yn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78              $ as arm_in_p
Xword2_evalck_n word2_yn strobe vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                 $ as arm_in_p
Xword2_out_p word_2 word2_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                     $ as arm_in_p
Xword2_outck_n word_2 strobe word2_qn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78               $ as arm_in_p
Xword2_out_n word2_qn word2_y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                   $ as arm_in_p
Cword2_x word2_x vss 0.5f                                                                                                      $ wire
Cword2_y word2_y vss 0.5f                                                                                                      $ wire
Cword2_q word_2 vss 1f                                                                                                         $ wire
Xs2_drive_n s2 word_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                        $ drives one logic input
Xs2_drive_p s2 word_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                        $ as s0_drive_n
Xword3_in_p word3_xp held_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                     $ clocked once per reference cycle, minimum speed needed
Xword3_ck_p word3_x strobe word3_xp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                 $ as arm_in_p
Xword3_in_n word3_x held_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ as arm_in_p
Xword3_pre_p word3_y strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ as arm_in_p
Xword3_eval_n word3_y word3_x word3_yn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78              $ as arm_in_p
Xword3_evalck_n word3_yn strobe vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                 $ as arm_in_p
Xword3_out_p word_3 word3_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                     $ as arm_in_p
Xword3_outck_n word_3 strobe word3_qn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78               $ as arm_in_p
Xword3_out_n word3_qn word3_y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                   $ as arm_in_p
Cword3_x word3_x vss 0.5f                                                                                                      $ wire
Cword3_y word3_y vss 0.5f                                                                                                      $ wire
Cword3_q word_3 vss 1f                                                                                                         $ wire
Xs3_drive_n s3 word_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                        $ drives one logic input
Xs3_drive_p s3 word_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                        $ as s0_drive_n
Xword4_in_p word4_xp held_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                     $ clocked once per reference cycle, minimum speed needed
Xword4_ck_p word4_x strobe word4_xp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                 $ as arm_in_p
Xword4_in_n word4_x held_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ as arm_in_p
Xword4_pre_p word4_y strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ as arm_in_p
Xword4_eval_n word4_y word4_x word4_yn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78              $ as arm_in_p
Xword4_evalck_n word4_yn strobe vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                 $ as arm_in_p
Xword4_out_p word_4 word4_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                     $ as arm_in_p
Xword4_outck_n word_4 strobe word4_qn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78               $ as arm_in_p
Xword4_out_n word4_qn word4_y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                   $ as arm_in_p
Cword4_x word4_x vss 0.5f                                                                                                      $ wire
Cword4_y word4_y vss 0.5f                                                                                                      $ wire
Cword4_q word_4 vss 1f                                                                                                         $ wire
Xs4_drive_n s4 word_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                        $ drives one logic input
Xs4_drive_p s4 word_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                        $ as s0_drive_n

.ends snapshot

* Whole logic in d_cosim held in reset: the code lines and the status port

* Written here for test_registers.py. With the logic in reset the sequencer
* holds coarse code 256 and the fine bank at the search code of 8 units, arm is
* low and the register bus reads 0.

vdd vdd 0 1.8
vref ref_clk 0 pulse(0 1.8 3n 50p 50p 4.95n 10n)
vclock ckv32 0 pulse(0 1.8 2n 50p 50p 4.95n 10n)

* Every other input is low, rst_n included
ainputs [ref_clk ckv32 vdd 0] [ref_bit clock_bit logic_high logic_low] to_logic
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p)

* d_cosim lists each port from its MSB: bus_wdata[15:0], bus_write,
* bus_addr[2:0], snap[4:0], early, rst_n, ckv32, ref_clk, then the outputs
* code_bits (the complements of coarse[8:0] and f_sel[15:0]) and status_bits
* (the complement of arm, lock, bias_en, dco_en, bus_rdata[15:0])
acosim [logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low
+ logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low
+ logic_low logic_low logic_low logic_low
+ logic_low logic_low logic_low logic_low logic_low
+ logic_low logic_low clock_bit ref_bit]
+ [c8 c7 c6 c5 c4 c3 c2 c1 c0 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ arm_n lock bias dco r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] whole_logic
.model whole_logic d_cosim(simulation="./txpll_top_cosim.so" delay=1n)

aoutputs [c8 c7 c6 c5 c4 c3 c2 c1 c0 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ arm_n lock bias dco r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0]
+ [vc8 vc7 vc6 vc5 vc4 vc3 vc2 vc1 vc0 vf15 vf14 vf13 vf12 vf11 vf10 vf9 vf8 vf7 vf6 vf5 vf4 vf3 vf2 vf1 vf0
+ varm_n vlock vbias vdco vr15 vr14 vr13 vr12 vr11 vr10 vr9 vr8 vr7 vr6 vr5 vr4 vr3 vr2 vr1 vr0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p)

.control
tran 10p 50n
wrdata cosim_top_smoke.txt v(vc8) v(vc7) v(vc6) v(vc5) v(vc4) v(vc3) v(vc2) v(vc1) v(vc0)
+ v(vf15) v(vf14) v(vf13) v(vf12) v(vf11) v(vf10) v(vf9) v(vf8) v(vf7) v(vf6) v(vf5) v(vf4) v(vf3) v(vf2) v(vf1) v(vf0)
+ v(varm_n) v(vlock) v(vbias) v(vdco) v(vr15) v(vr14) v(vr13) v(vr12) v(vr11) v(vr10) v(vr9) v(vr8)
+ v(vr7) v(vr6) v(vr5) v(vr4) v(vr3) v(vr2) v(vr1) v(vr0)
.endc
.end
